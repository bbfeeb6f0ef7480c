* stagger.sp  Peaks of the two stages, each loaded by the next
*===============================================================================
* stagger.sp  Stagger-tuned peaks of the two stages
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

Vsrc    src       0         dc 0 ac 1
Rsrc    src       rfin      50
Cload   rfout     0         50f
Rload   rfout     0         50

.control
op
ac dec 200 1e9 100e9
let stage1 = abs(v(xdut.c1)/v(xdut.xcore.b1))
let stage2 = abs(v(rfout)/v(xdut.xcore.b2))

* frequency of the largest gain of each stage
let k = 0
let best1 = 0
let best2 = 0
let at1 = 0
let at2 = 0
while k < length(stage1)
  if stage1[k] > best1
    let best1 = stage1[k]
    let at1 = k
  end
  if stage2[k] > best2
    let best2 = stage2[k]
    let at2 = k
  end
  let k = k + 1
end
let peak1_ghz = real(frequency[at1])/1e9
let peak2_ghz = real(frequency[at2])/1e9
print peak1_ghz peak2_ghz
.endc
.end

// =============================================================================
// booster_timer_tb.sv  Self-checking testbench of the booster timer
// =============================================================================

`timescale 1ns / 1ps

module booster_timer_tb;

    localparam real PERIOD  = 5.0;
    localparam real SKEW    = 0.2;
    localparam int  CYCLES  = 8;
    localparam real MIN_NS  = (CYCLES + 2) * PERIOD;
    localparam real MAX_NS  = (CYCLES + 3) * PERIOD;

    logic clk      = 1'b0;
    logic clk_run  = 1'b1;
    logic en;
    logic boost;
    logic boost_short;

    int   failures = 0;
    int   unknowns = 0;
    int   gated_edges;

    booster_timer #(.BOOST_CYCLES(CYCLES)) dut (.clk(clk), .en(en), .boost(boost));
    booster_timer #(.BOOST_CYCLES(3))      dut_short (.clk(clk), .en(en), .boost(boost_short));

    // ---- clock --------------------------------------------------------------
    always begin
        #(PERIOD / 2);
        if (clk_run)
            clk = ~clk;
    end

    // ---- unknown output monitor ---------------------------------------------
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic note_unknown();
        if (unknown(boost) || unknown(boost_short)) begin
            unknowns++;
            $display("%9.3f ns  unknown output boost=%b boost_short=%b", $realtime, boost, boost_short);
        end
    endtask

    always @(boost or boost_short)
        #0 note_unknown();

    initial forever begin
        #1;
        note_unknown();
    end

    always @(posedge dut.clk_gated)
        gated_edges++;

    // ---- checks -------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("%9.3f ns  FAIL %s", $realtime, what);
        end
    endtask

    task automatic wait_rise();
        @(posedge clk);
    endtask

    // Measure one boost from the en rise made by the caller.
    task automatic measure_boost(input string what, output real length);
        realtime start;
        start = $realtime;
        #0.001;
        check(boost === 1'b1, {what, ": boost high at once"});
        fork : watch
            begin
                @(negedge boost);
                disable watch;
            end
            begin
                #(MAX_NS + 20);
                disable watch;
            end
        join
        length = $realtime - start;
        $display("%9.3f ns  %s: boost %0.3f ns", $realtime, what, length);
        check(length >= MIN_NS && length <= MAX_NS, {what, ": boost length in range"});
    endtask

    task automatic power_down(input real hold);
        en = 1'b0;
        #0.001;
        check(boost === 1'b0, "boost low at once when en falls");
        #(hold);
    endtask

    real     length;
    realtime start;
    int      edges;

    initial begin
        // ---- reset ----------------------------------------------------------
        // en is unknown until the first assignment, as at power-up, so this
        // assignment is the clear edge that every flop sees.
        en = 1'b0;
        #0.001;
        check(boost === 1'b0, "reset: boost low with en low at time zero");
        check(boost_short === 1'b0, "reset: short timer low with en low at time zero");
        gated_edges = 0;
        #(20 * PERIOD);
        check(boost === 1'b0, "reset: boost stays low in power-down");
        check(gated_edges == 0, "reset: gated clock still in power-down");
        check(dut.sync_first === 1'b0 && dut.sync_second === 1'b0 && dut.count === '0 && dut.done === 1'b0,
              "reset: flops cleared");

        // ---- en just after a rising edge ------------------------------------
        wait_rise();
        #(SKEW);
        en = 1'b1;
        measure_boost("en after edge", length);
        check(length > MAX_NS - 2 * SKEW, "en after edge: longest boost");
        gated_edges = 0;
        #(10 * PERIOD);
        check(boost === 1'b0, "boost stays low after done");
        check(gated_edges == 0, "gated clock still after done");
        power_down(10 * PERIOD);

        // ---- en just before a rising edge -----------------------------------
        wait_rise();
        #(PERIOD - SKEW);
        en = 1'b1;
        measure_boost("en before edge", length);
        check(length < MIN_NS + 2 * SKEW, "en before edge: shortest boost");
        power_down(10 * PERIOD);

        // ---- en while clk is high and low -----------------------------------
        wait_rise();
        #(PERIOD / 4);
        en = 1'b1;
        measure_boost("en with clk high", length);
        power_down(10 * PERIOD);
        wait_rise();
        #(3 * PERIOD / 4);
        en = 1'b1;
        measure_boost("en with clk low", length);
        power_down(10 * PERIOD);

        // ---- en dropped during boost ----------------------------------------
        wait_rise();
        #(SKEW);
        en = 1'b1;
        #(6 * PERIOD);
        check(boost === 1'b1, "drop: boost high before the drop");
        en = 1'b0;
        #0.001;
        check(boost === 1'b0, "drop: boost low at once");
        check(dut.count == 0 && !dut.done && !dut.sync_first, "drop: counter and synchronizer cleared");
        #(2 * PERIOD);
        check(boost === 1'b0, "drop: boost stays low");
        wait_rise();
        #(SKEW);
        en = 1'b1;
        measure_boost("after drop", length);

        // ---- short en-low pulse ---------------------------------------------
        #(4 * PERIOD);
        check(boost === 1'b0, "short pulse: boost low after done");
        en = 1'b0;
        #0.3;
        en = 1'b1;
        measure_boost("0.3 ns en-low pulse after done", length);
        #(3 * PERIOD);
        power_down(4 * PERIOD);
        wait_rise();
        #(SKEW);
        en = 1'b1;
        #(3 * PERIOD);
        en = 1'b0;
        #0.15;
        check(boost === 1'b0, "short pulse: boost low during the pulse");
        #0.15;
        en = 1'b1;
        measure_boost("0.3 ns en-low pulse during boost", length);

        // ---- stopped clock --------------------------------------------------
        power_down(4 * PERIOD);
        wait_rise();
        #(PERIOD / 4);
        clk_run = 1'b0;
        #(PERIOD);
        en = 1'b1;
        #(40 * PERIOD);
        check(boost === 1'b1, "stopped clock: boost held while clk stands");
        en = 1'b0;
        #0.001;
        check(boost === 1'b0, "stopped clock: en clears boost without clk");
        #(PERIOD);
        en = 1'b1;
        #(PERIOD);
        edges = 0;
        clk_run = 1'b1;
        while (boost === 1'b1 && edges < 40) begin
            @(posedge clk);
            edges++;
            #0.01;
        end
        $display("%9.3f ns  stopped clock: boost ended after %0d edges", $realtime, edges);
        check(edges == CYCLES + 3, "stopped clock: counts from the first edge after restart");

        // ---- parameter ------------------------------------------------------
        power_down(4 * PERIOD);
        wait_rise();
        #(SKEW);
        en = 1'b1;
        start = $realtime;
        fork : watch_short
            begin
                @(negedge boost_short);
                disable watch_short;
            end
            begin
                #(MAX_NS + 20);
                disable watch_short;
            end
        join
        length = $realtime - start;
        $display("%9.3f ns  BOOST_CYCLES = 3: boost %0.3f ns", $realtime, length);
        check(length >= 5 * PERIOD && length <= 6 * PERIOD, "BOOST_CYCLES = 3: boost length in range");
        power_down(2 * PERIOD);

        $display("unknown outputs: %0d", unknowns);
        $display("failures = %0d", failures + unknowns);
        $finish;
    end

    // ---- watchdog -----------------------------------------------------------
    initial begin
        #100us;
        $display("watchdog: bench did not finish");
        $display("failures = %0d", failures + unknowns + 1);
        $finish;
    end

endmodule

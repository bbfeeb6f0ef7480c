// =============================================================================
// booster_timer.sv  Boost interval counter
// =============================================================================

module booster_timer #(
    parameter int BOOST_CYCLES = 8
) (
    input  logic clk,
    input  logic en,
    output logic boost
);

    localparam int COUNT_WIDTH = $clog2(BOOST_CYCLES + 1);

    logic                   clk_gated;
    logic                   sync_first;
    logic                   sync_second;
    logic [COUNT_WIDTH-1:0] count;
    logic                   done;

    // ---- clock gate ---------------------------------------------------------
    // The gate holds the clock high whenever boost is low, so no flop toggles
    // in power-down or after done. A held-high clock makes no rising edge when
    // en rises, and done only rises just after a rising edge, while clk is
    // still high. A low pulse cut short by en can only disturb sync_first,
    // because every other flop then has its own output at its input.
    // In synthesis the gate is placed by hand as an or2 with clk on its B
    // input, because the mapper otherwise picks a cell whose input inverter
    // toggles with clk in power-down.
`ifdef SYNTHESIS
    logic boost_n;

    sg13g2_inv_1 boost_inverter (.A(boost), .Y(boost_n));
    sg13g2_or2_1 clock_gate     (.A(boost_n), .B(clk), .X(clk_gated));
`else
    assign clk_gated = clk | ~boost;
`endif

    // ---- release synchronizer -----------------------------------------------
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // ---- cycle counter ------------------------------------------------------
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            count <= '0;
            done  <= 1'b0;
        end else if (sync_second) begin
            if (count != COUNT_WIDTH'(BOOST_CYCLES))
                count <= count + 1'b1;
            done <= count == COUNT_WIDTH'(BOOST_CYCLES);
        end
    end

    // ---- output -------------------------------------------------------------
    assign boost = en & ~done;

endmodule

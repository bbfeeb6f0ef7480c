// =============================================================================
// booster_timer_cosim.v  Timer wrapped in vectors for d_cosim
// =============================================================================

// d_cosim drives the highest input bit from the first node of its instance's
// input list, so the instance reads [clk en] [boost].
module booster_timer_cosim (
    input  wire [1:0] control,
    output wire [0:0] result
);

    booster_timer timer (
        .clk   (control[1]),
        .en    (control[0]),
        .boost (result[0])
    );

endmodule

// One half-rate step of the loop-unrolled two-channel TIDSM stage, with the additions in the
// reference's order (channel 1 adds onto channel 0's sum). This is the reference of the
// equivalence proofs.

module unrolled_tidsm_step #(
    parameter Q = 4
) (
    input  wire [Q-1:0] state,
    input  wire [Q-1:0] x0,
    input  wire [Q-1:0] x1,
    output wire [Q-1:0] s0,
    output wire [Q-1:0] s1,
    output wire         c0,
    output wire         c1
);
    assign {c0, s0} = state + x0;
    assign {c1, s1} = s0 + x1;
endmodule

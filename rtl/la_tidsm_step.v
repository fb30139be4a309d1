// One half-rate step of the first-order two-channel look-ahead TIDSM stage.
// The two channels' LSBs are added ahead of the loop, so S0 and S1 are both one adder away from the
// integrator state. The carry of channel 1 seen inside the loop (CL1) can be wrong, and the
// post-decode restores it from CF0, CL0 and CL1.
//
// The reference text prints the decode as C1 = CF0.CL1 + CL0.(CF0 + CL1), which has lost the bar
// over CL0. Written that way it disagrees with the loop-unrolled stage in 2720 of 4096 cases at q = 4.

module la_tidsm_step #(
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
    wire [Q-1:0] xl;
    wire         cf0;
    wire         cl0;
    wire         cl1;

    // look-ahead
    assign {cf0, xl} = x0 + x1;

    // integrator, both channels in parallel
    assign {cl0, s0} = state + x0;
    assign {cl1, s1} = state + xl;

    // post-decode
    assign c0 = cl0;
    assign c1 = (cf0 & cl1) | (~cl0 & (cf0 | cl1));
endmodule

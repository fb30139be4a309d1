// First-order two-channel TIDSM stage: the integrator register around one step, either the
// look-ahead step or the loop-unrolled reference. Both forms keep S1 as their only state, with the
// same register name, so the MASH built from either can be matched register for register.

module tidsm_stage #(
    parameter Q = 4,
    parameter LOOK_AHEAD = 1
) (
    input  wire         clk,
    input  wire         rst,
    input  wire [Q-1:0] x0,
    input  wire [Q-1:0] x1,
    output wire [Q-1:0] s0,
    output wire [Q-1:0] s1,
    output wire         c0,
    output wire         c1
);
    reg [Q-1:0] state;

    generate
        if (LOOK_AHEAD) begin : step
            la_tidsm_step #(.Q(Q)) core (
                .state(state), .x0(x0), .x1(x1), .s0(s0), .s1(s1), .c0(c0), .c1(c1));
        end else begin : step
            unrolled_tidsm_step #(.Q(Q)) core (
                .state(state), .x0(x0), .x1(x1), .s0(s0), .s1(s1), .c0(c0), .c1(c1));
        end
    endgenerate

    always @(posedge clk) begin
        if (rst)
            state <= {Q{1'b0}};
        else
            state <= s1;
    end
endmodule

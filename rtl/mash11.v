// Two-channel look-ahead MASH 1-1 modulator with a 15-bit thermometer output.
// Each half-rate cycle takes two 8-bit samples (x0 first, then x1), clamps them to 16 ... 223 so
// that the 4-bit output cannot wrap, and runs the 4 LSBs through two cascaded TIDSM stages. Per
// channel y = x_MSB + C1 + C2 - C2', where C2' is the second stage's carry of the sample before.
// Channel 0's code drives the output while the half-rate clock is high and channel 1's, moved to
// the falling edge, while it is low.

module mash11 #(
    parameter LOOK_AHEAD = 1
) (
    input  wire        clk,
    input  wire        rst,
    input  wire [7:0]  x0,
    input  wire [7:0]  x1,
    output reg  [5:0]  y0,
    output reg  [5:0]  y1,
    output wire [14:0] therm
);
    localparam LOW = 8'd16;
    localparam HIGH = 8'd223;

    wire [7:0] clamped0 = (x0 < LOW) ? LOW : (x0 > HIGH) ? HIGH : x0;
    wire [7:0] clamped1 = (x1 < LOW) ? LOW : (x1 > HIGH) ? HIGH : x1;

    wire [3:0] error0, error1, unused0, unused1;
    wire       carry10, carry11, carry20, carry21;
    reg        carry21_last;

    // first stage on the LSBs, second stage on the first stage's sums
    tidsm_stage #(.Q(4), .LOOK_AHEAD(LOOK_AHEAD)) first (
        .clk(clk), .rst(rst), .x0(clamped0[3:0]), .x1(clamped1[3:0]),
        .s0(error0), .s1(error1), .c0(carry10), .c1(carry11));

    tidsm_stage #(.Q(4), .LOOK_AHEAD(LOOK_AHEAD)) second (
        .clk(clk), .rst(rst), .x0(error0), .x1(error1),
        .s0(unused0), .s1(unused1), .c0(carry20), .c1(carry21));

    // output sums, six bits wide so that an excursion below 0 or above 15 shows
    wire [5:0] next0 = {2'b00, clamped0[7:4]} + carry10 + carry20 - carry21_last;
    wire [5:0] next1 = {2'b00, clamped1[7:4]} + carry11 + carry21 - carry20;

    function [14:0] thermometer(input [3:0] code);
        integer k;
        begin
            for (k = 0; k < 15; k = k + 1)
                thermometer[k] = (code > k[3:0]);
        end
    endfunction

    reg [14:0] therm_rise;
    reg [14:0] therm_fall;

    always @(posedge clk) begin
        if (rst) begin
            y0 <= 6'd0;
            y1 <= 6'd0;
            carry21_last <= 1'b0;
            therm_rise <= 15'd0;
        end else begin
            y0 <= next0;
            y1 <= next1;
            carry21_last <= carry21;
            therm_rise <= thermometer(next0[3:0]);
        end
    end

    // channel 1 moves to the falling edge
    always @(negedge clk) begin
        if (rst)
            therm_fall <= 15'd0;
        else
            therm_fall <= thermometer(y1[3:0]);
    end

    assign therm = clk ? therm_rise : therm_fall;
endmodule

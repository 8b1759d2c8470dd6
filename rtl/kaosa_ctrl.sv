// Control register of the KAOSA sampler, clocked by the sampling clock.

`timescale 1ps / 1ps

module kaosa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] psel,
    input  logic       pen,
    input  logic       cal,
    input  logic       ten,
    output logic [3:0] run,
    output logic [3:0] sel,
    output logic [3:0] calm
);

    logic [3:0] sel_next;

    // PROBE DECODE
    always_comb begin
        for (int k = 0; k < 4; k++)
            sel_next[k] = pen & (psel == 2'(k));
    end

    // OUTPUT FLOPS
    // CALM follows the selected probe alone, so the clock probe keeps
    // sampling CLKI for BEAT while another probe is calibrated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run  <= 4'b0000;
            sel  <= 4'b0000;
            calm <= 4'b0000;
        end else begin
            sel  <= sel_next;
            run  <= sel_next | {ten, 3'b000};
            calm <= sel_next & {4{cal}};
        end
    end

endmodule

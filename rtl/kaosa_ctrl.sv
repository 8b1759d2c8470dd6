// Control register of the KAOSA sampler, clocked by the sampling clock.

`timescale 1ps / 1ps

module kaosa_ctrl #(
    // Three cycles on VCAL before M1 first tracks. After two, the first closing still
    // cost 6 mV of sense margin at slow_cold, and after three none that the enable
    // bench resolves. The whole run's three cycles at VDD after a sweep are these.
    parameter int PRESET_CYCLES = 3
) (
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

    localparam int COUNT_WIDTH = $clog2(PRESET_CYCLES + 1);

    logic [3:0]             sel_next;
    logic [3:0]             preset_next;
    logic [COUNT_WIDTH-1:0] preset_count [4];

    // PROBE DECODE
    always_comb begin
        for (int k = 0; k < 4; k++)
            sel_next[k] = pen & (psel == 2'(k));
    end

    // PRESET ON VCAL
    // A probe that is selected with CAL low, or whose CAL falls, stays on M3 for
    // PRESET_CYCLES more cycles. C1 then meets its node at the level of VCAL, never
    // at a stale hold left by an idle spell or by the end of a sweep.
    always_comb begin
        for (int k = 0; k < 4; k++)
            preset_next[k] = sel_next[k] & (preset_count[k] != 0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 4; k++)
                preset_count[k] <= COUNT_WIDTH'(PRESET_CYCLES);
        end else begin
            for (int k = 0; k < 4; k++)
                if (!sel_next[k] || cal)
                    preset_count[k] <= COUNT_WIDTH'(PRESET_CYCLES);
                else if (preset_count[k] != 0)
                    preset_count[k] <= preset_count[k] - 1'b1;
        end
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
            calm <= sel_next & {4{cal}} | preset_next;
        end
    end

endmodule

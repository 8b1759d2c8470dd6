`timescale 1ns / 1ps

module tb_kaosa_ctrl;

    localparam real PERIOD = 10.1;  // CLKS, ns
    localparam int RANDOM_CYCLES = 4000;
    localparam int CALIBRATION_CYCLES = 80;  // eight VCAL levels of ten cycles
    localparam int PRESET_CYCLES = 3;        // CALM held after SEL rises or CAL falls

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] psel = 2'd0;
    logic       pen = 1'b0;
    logic       cal = 1'b0;
    logic       ten = 1'b0;
    wire  [3:0] run;
    wire  [3:0] sel;
    wire  [3:0] calm;

    logic [3:0] run_model;
    logic [3:0] sel_model;
    logic [3:0] calm_model;
    integer     quiet [4];  // edges since probe k was last unselected or calibrated

    integer failures = 0;
    integer checks = 0;
    integer seed = 1234;
    integer calm3_rises = 0;
    logic   r7_window = 1'b0;

    kaosa_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .psel (psel),
        .pen  (pen),
        .cal  (cal),
        .ten  (ten),
        .run  (run),
        .sel  (sel),
        .calm (calm)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // REFERENCE MODEL
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_model  = 4'b0000;
            run_model  = 4'b0000;
            calm_model = 4'b0000;
            for (int k = 0; k < 4; k++)
                quiet[k] = 0;
        end else begin
            case ({pen, psel})
                3'b100:  sel_model = 4'b0001;
                3'b101:  sel_model = 4'b0010;
                3'b110:  sel_model = 4'b0100;
                3'b111:  sel_model = 4'b1000;
                default: sel_model = 4'b0000;
            endcase
            run_model  = ten ? (sel_model | 4'b1000) : sel_model;
            for (int k = 0; k < 4; k++) begin
                quiet[k] = (sel_model[k] && !cal) ? quiet[k] + 1 : 0;
                calm_model[k] = sel_model[k] && (cal || quiet[k] <= PRESET_CYCLES);
            end
        end
    end

    always @(posedge calm[3])
        if (r7_window)
            calm3_rises = calm3_rises + 1;

    // CHECKS
    task automatic check(input string label);
        checks = checks + 1;
        if (run !== run_model || sel !== sel_model || calm !== calm_model) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("miss %s at %0.3f ns: run %b (%b) sel %b (%b) calm %b (%b)",
                         label, $realtime, run, run_model, sel, sel_model, calm, calm_model);
        end
    endtask

    task automatic expect_outputs(input string label, input logic [3:0] run_value,
                                  input logic [3:0] calm_value);
        checks = checks + 1;
        if (run !== run_value || calm !== calm_value) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("miss %s at %0.3f ns: run %b (%b) calm %b (%b)",
                         label, $realtime, run, run_value, calm, calm_value);
        end
    endtask

    // Inputs change on the falling edge, and the outputs are checked both just
    // after that change and just after the next rising edge. The first check
    // catches any path from an input to an output that bypasses the flops.
    task automatic cycle(input logic [1:0] psel_value, input logic pen_value,
                         input logic cal_value, input logic ten_value, input string label);
        @(negedge clk);
        psel = psel_value;
        pen  = pen_value;
        cal  = cal_value;
        ten  = ten_value;
        #1 check(label);
        @(posedge clk);
        #1 check(label);
    endtask

    initial begin
        // RESET
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        #1 check("reset");

        // DIRECTED SWEEP
        for (int t = 0; t < 2; t++)
            for (int c = 0; c < 2; c++)
                for (int e = 0; e < 2; e++)
                    for (int p = 0; p < 4; p++)
                        repeat (2) cycle(2'(p), e[0], c[0], t[0], "sweep");

        // R7 CALIBRATION WITH TEN HELD
        // Probe 0 sits on VCAL for the preset cycles after it is selected and
        // again after CAL falls, while the clock probe keeps tracking.
        r7_window = 1'b1;
        cycle(2'd0, 1'b1, 1'b0, 1'b1, "r7 run");
        expect_outputs("r7 run", 4'b1001, 4'b0001);
        for (int n = 0; n < CALIBRATION_CYCLES; n++) begin
            cycle(2'd0, 1'b1, 1'b1, 1'b1, "r7 calibration");
            expect_outputs("r7 calibration", 4'b1001, 4'b0001);
        end
        for (int n = 0; n < PRESET_CYCLES; n++) begin
            cycle(2'd0, 1'b1, 1'b0, 1'b1, "r7 end");
            expect_outputs("r7 end", 4'b1001, 4'b0001);
        end
        repeat (2) begin
            cycle(2'd0, 1'b1, 1'b0, 1'b1, "r7 tracking");
            expect_outputs("r7 tracking", 4'b1001, 4'b0000);
        end
        r7_window = 1'b0;
        checks = checks + 1;
        if (calm3_rises != 0) begin
            failures = failures + 1;
            $display("miss r7: calm[3] rose %0d times during calibration of probe 0", calm3_rises);
        end

        // PRESET ON ENABLE
        // Probe 0 from idle, then probe 1 reselected, each with CAL low. CALM must
        // stay high for exactly the preset cycles, counted from the edge that
        // raises SEL.
        repeat (3) cycle(2'd0, 1'b0, 1'b0, 1'b0, "idle");
        for (int p = 0; p < 2; p++) begin
            for (int n = 0; n < PRESET_CYCLES; n++) begin
                cycle(2'(p), 1'b1, 1'b0, 1'b0, "preset");
                expect_outputs("preset", 4'(1 << p), 4'(1 << p));
            end
            repeat (3) begin
                cycle(2'(p), 1'b1, 1'b0, 1'b0, "preset done");
                expect_outputs("preset done", 4'(1 << p), 4'b0000);
            end
        end

        // A single cycle of CAL during the preset starts it again.
        cycle(2'd2, 1'b1, 1'b0, 1'b0, "preset restart");
        repeat (3) cycle(2'd2, 1'b1, 1'b0, 1'b0, "preset restart");
        cycle(2'd2, 1'b1, 1'b1, 1'b0, "preset restart");
        for (int n = 0; n < PRESET_CYCLES; n++) begin
            cycle(2'd2, 1'b1, 1'b0, 1'b0, "preset restart");
            expect_outputs("preset restart", 4'b0100, 4'b0100);
        end
        cycle(2'd2, 1'b1, 1'b0, 1'b0, "preset restart");
        expect_outputs("preset restart", 4'b0100, 4'b0000);

        // TEN alone runs the clock probe without a preset, since it is not selected.
        cycle(2'd0, 1'b0, 1'b0, 1'b1, "ten alone");
        expect_outputs("ten alone", 4'b1000, 4'b0000);

        // CALIBRATION OF THE CLOCK PROBE ITSELF
        repeat (3) cycle(2'd3, 1'b1, 1'b1, 1'b1, "probe 3 calibration");
        expect_outputs("probe 3 calibration", 4'b1000, 4'b1000);

        // RANDOM SEQUENCE
        // Each set of inputs is held for 1 to 16 cycles, so presets both run out
        // and get cut short.
        for (int n = 0; n < RANDOM_CYCLES; ) begin
            logic [1:0] psel_value;
            logic       pen_value, cal_value, ten_value;
            int         length;
            psel_value = 2'($random(seed));
            pen_value  = 1'($random(seed));
            cal_value  = 1'($random(seed));
            ten_value  = 1'($random(seed));
            length     = 1 + ($random(seed) & 15);
            for (int h = 0; h < length && n < RANDOM_CYCLES; h++) begin
                n = n + 1;
                cycle(psel_value, pen_value, cal_value, ten_value, "random");

                // Reset is asserted now and then in mid-cycle and released before
                // the next rising edge, so it never meets a clock edge.
                if (($random(seed) & 63) == 0) begin
                    #2 rst_n = 1'b0;
                    #1 check("random reset");
                    @(negedge clk);
                    #1 rst_n = 1'b1;
                end
            end
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

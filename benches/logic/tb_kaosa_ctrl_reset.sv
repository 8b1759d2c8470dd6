`timescale 1ns / 1ps

module tb_kaosa_ctrl_reset;

    localparam real PERIOD = 10.1;  // CLKS, ns
    localparam int ROUNDS = 40;
    localparam int RUN_CYCLES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] psel = 2'bxx;
    logic       pen = 1'bx;
    logic       cal = 1'bx;
    logic       ten = 1'bx;
    wire  [3:0] run;
    wire  [3:0] sel;
    wire  [3:0] calm;

    integer unknown_outputs = 0;
    integer reset_cycles = 0;
    integer seed = 4321;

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

    // INPUT VALUES
    function automatic logic unknown_bit();
        case ($random(seed) & 3)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic drive_unknown();
        psel = {unknown_bit(), unknown_bit()};
        pen  = unknown_bit();
        cal  = unknown_bit();
        ten  = unknown_bit();
    endtask

    task automatic drive_known();
        psel = 2'($random(seed));
        pen  = 1'($random(seed));
        cal  = 1'($random(seed));
        ten  = 1'($random(seed));
    endtask

    // OUTPUT SAMPLE
    task automatic sample_outputs(input string label);
        logic [11:0] outputs;
        integer      count;
        outputs = {run, sel, calm};
        count = 0;
        for (int k = 0; k < 12; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count = count + 1;
        unknown_outputs = unknown_outputs + count;
        if (count != 0 && unknown_outputs <= 40)
            $display("unknown %s at %0.3f ns: run %b sel %b calm %b",
                     label, $realtime, run, sel, calm);
    endtask

    initial begin
        for (int round = 0; round < ROUNDS; round++) begin
            real offset;

            // Unknown inputs are clocked in first, so the flops hold x when
            // reset arrives and only the asynchronous clear can remove it.
            psel = 2'bxx;
            pen  = 1'bx;
            cal  = 1'bx;
            ten  = 1'bx;
            repeat (2) @(posedge clk);

            // ASYNCHRONOUS ASSERTION
            offset = 1.0 + ($random(seed) & 7);
            #(offset) rst_n = 1'b0;
            #0.2 sample_outputs("after rst_n fell");

            // HELD IN RESET
            repeat (2 + ($random(seed) & 3)) begin
                @(negedge clk);
                drive_unknown();
                @(posedge clk);
                #1 sample_outputs("under reset");
                reset_cycles = reset_cycles + 1;
            end

            // RELEASE AND RUN
            @(negedge clk);
            drive_known();
            #1 rst_n = 1'b1;
            repeat (RUN_CYCLES) begin
                @(posedge clk);
                #1 sample_outputs("after release");
                reset_cycles = reset_cycles + 1;
                @(negedge clk);
                drive_known();
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_cycles = %0d", reset_cycles);
        $finish;
    end

endmodule

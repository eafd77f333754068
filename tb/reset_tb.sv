// reset_tb: the reset test of chop_ctrl in Icarus, on the RTL or on the synthesised gate-level netlist (the
// kit's hd Verilog models). The inputs start at X and take every combination of CHOP_EN, TEST and TEST_B;
// CLK_CHOP runs (200 kHz); RST_N is asserted at several points of the clock period (on a rising edge, on
// a falling edge, a quarter period after each) and held for two clock periods (the datasheet asks for at
// least one). Every output (PH, VALID) is sampled 10 ns after RST_N falls (every register is reset by it,
// so nothing may stay unknown), 10 ns after every clock edge while RST_N is low, and 10 ns after every clock
// edge of the eight clock periods after its release: each sample that shows X or Z at an output counts.
// Prints "unknown_outputs = N" and, for each, a line naming the output, the time and the case.
`timescale 1ns/1ps
module reset_tb;
    logic clk = 1'b0, rst_n = 1'bx, chop_en = 1'bx, test = 1'bx, test_b = 1'bx;
    wire ph, valid;
    integer unknown = 0;
    integer checks = 0;

    chop_ctrl dut (.clk(clk), .rst_n(rst_n), .chop_en(chop_en), .test(test), .test_b(test_b),
                   .ph(ph), .valid(valid));

    always #2500 clk = ~clk;               // CLK_CHOP, 200 kHz

    task automatic look(input string where);
        logic [1:0] outs;
        outs = {ph, valid};
        checks = checks + 1;
        for (int k = 0; k < 2; k++)
            if (outs[k] !== 1'b0 && outs[k] !== 1'b1) begin
                unknown = unknown + 1;
                $display("unknown: %s = %b at %0t ns (%s)", k == 1 ? "ph" : "valid", outs[k], $time, where);
            end
    endtask

    initial begin : run
        string where;
        // the inputs and every register start unknown; the clock runs for two periods first
        #10000;
        for (int combo = 0; combo < 8; combo++)
            for (int point = 0; point < 4; point++) begin
                // where in the clock period RST_N falls: at a rising edge, a quarter period after it, at a
                // falling edge, a quarter period after that
                case (point)
                    0: @(posedge clk);
                    1: begin @(posedge clk); #1250; end
                    2: @(negedge clk);
                    3: begin @(negedge clk); #1250; end
                endcase
                {chop_en, test, test_b} = combo[2:0];
                where = $sformatf("CHOP_EN %b TEST %b TEST_B %b, RST_N falls at point %0d", chop_en, test, test_b, point);
                rst_n = 1'b0;
                #10 look({where, ", RST_N just fell"});
                repeat (4) begin @(clk); #10 look({where, ", in reset"}); end
                rst_n = 1'b1;
                repeat (16) begin @(clk); #10 look({where, ", after release"}); end
                // the next case starts from whatever the inputs did to the state; the first one from X
            end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule

// Prints the control logic's match words and filter units at every ratio pin setting in both bands.
module ctrl_words_tb;

    logic [5:0] ratio;
    logic [7:0] match_hi;
    logic [7:0] match_lo;
    logic       band;
    logic [5:2] unit;

    budiv_ctrl dut (.ratio(ratio), .match_hi(match_hi), .match_lo(match_lo), .band(band), .unit(unit));

    initial begin
        for (int b = 0; b < 2; b++) begin
            for (int r = 0; r < 64; r++) begin
                band = b[0];
                ratio = r[5:0];
                #1;
                $display("%0d %0d %b %b %b", b, r, match_hi, match_lo, unit);
            end
        end
        $finish;
    end

endmodule

// Prints the control logic's match words at every ratio pin setting.
module ctrl_words_tb;

    logic [5:0] ratio;
    logic [7:0] match_hi;
    logic [7:0] match_lo;

    budiv_ctrl dut (.ratio(ratio), .match_hi(match_hi), .match_lo(match_lo));

    initial begin
        for (int r = 0; r < 64; r++) begin
            ratio = r[5:0];
            #1;
            $display("%0d %b %b", r, match_hi, match_lo);
        end
        $finish;
    end

endmodule

// Compare words of the 50%-duty feedback divider, formed from the programmed ratio.
module budiv_ctrl (
    input  logic [5:0] ratio,
    output logic [6:0] word_hi,
    output logic [6:0] word_lo
);

    logic [5:0] ratio_clamped;

    // ratios below 2 divide by 2
    assign ratio_clamped = (ratio < 6'd2) ? 6'd2 : ratio;

    assign word_lo = {1'b0, ratio_clamped};
    assign word_hi = {1'b0, ratio_clamped} + 7'd1;

endmodule

// Match words of the 50%-duty feedback divider and the loop filter's unit count, formed from ratio and band.
module budiv_ctrl (
    input  logic [5:0] ratio,
    output logic [7:0] match_hi,
    output logic [7:0] match_lo,
    input  logic       band,
    output logic [5:2] unit
);

    logic [5:0] ratio_clamped;
    logic [6:0] word_hi;
    logic [6:0] word_lo;

    // ratios below 2 divide by 2
    assign ratio_clamped = (ratio < 6'd2) ? 6'd2 : ratio;

    assign word_lo = {1'b0, ratio_clamped};
    assign word_hi = {1'b0, ratio_clamped} + 7'd1;

    // The divider decodes the count one input period before the edge that makes W = word,
    // that is the state floor(word / 2) - 1, split into its upper part and its low bit pair.
    function automatic logic [7:0] match_word(input logic [6:0] word);
        logic [5:0] state;
        logic [3:0] upper;
        state = word[6:1] - 6'd1;
        upper = state[5:2];
        match_word[0]   = word[0];
        match_word[2:1] = state[1:0];
        match_word[3]   = (upper == 4'd0);
        match_word[7:4] = upper - 4'd1;
    endfunction

    assign match_hi = match_word(word_hi);
    assign match_lo = match_word(word_lo);

    // Units 0 and 1 are always in use. The VCO's curve is exponential, so Kvco/N is alike at every ratio of
    // a band and the count follows the band alone.
    logic [2:0] units;
    assign units = band ? 3'd6 : 3'd3;

    assign unit[2] = units >= 3'd3;
    assign unit[3] = units >= 3'd4;
    assign unit[4] = units >= 3'd6;
    assign unit[5] = units >= 3'd6;

endmodule

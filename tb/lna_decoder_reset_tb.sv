`timescale 1ns / 1ps

// Power-up test of lna_decoder
// The decoder has no reset and holds no state, so reset here means the
// select and gain pins coming out of power-up. They start unknown (x) or
// floating (z), and every enable must be a defined level once a code is
// driven on them.
module lna_decoder_reset_tb;

    logic test_sel1, test_sel0, gain_low;
    logic en_det, en_rep, en_bias, en_high, en_low;
    int reads = 0;
    int unknown = 0;

    lna_decoder dut (
        .test_sel1(test_sel1),
        .test_sel0(test_sel0),
        .gain_low(gain_low),
        .en_det(en_det),
        .en_rep(en_rep),
        .en_bias(en_bias),
        .en_high(en_high),
        .en_low(en_low)
    );

    task automatic read_enable(input string name, input logic value);
        reads++;
        if ($isunknown(value)) begin
            unknown++;
            $display("FAIL code %b%b%b: %s = %b after power-up", gain_low, test_sel1, test_sel0,
                     name, value);
        end
    endtask

    initial begin
        for (int n = 0; n < 8; n++) begin
            for (int floating = 0; floating < 2; floating++) begin
                {gain_low, test_sel1, test_sel0} = floating ? 3'bzzz : 3'bxxx;
                #10;
                {gain_low, test_sel1, test_sel0} = n[2:0];
                #10;
                read_enable("en_det", en_det);
                read_enable("en_rep", en_rep);
                read_enable("en_bias", en_bias);
                read_enable("en_high", en_high);
                read_enable("en_low", en_low);
            end
        end
        $display("lna_decoder_reset_tb: %0d outputs read, %0d unknown", reads, unknown);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Power-up test of lna_decoder
// The decoder has no reset and holds no state, so reset here means the
// select pins coming out of power-up. They start unknown (x) or floating (z),
// and every enable must be a defined level once a code is driven on them.
module lna_decoder_reset_tb;

    logic test_sel1, test_sel0;
    logic en_det, en_rep, en_bias;
    int reads = 0;
    int unknown = 0;

    lna_decoder dut (
        .test_sel1(test_sel1),
        .test_sel0(test_sel0),
        .en_det(en_det),
        .en_rep(en_rep),
        .en_bias(en_bias)
    );

    task automatic read_enable(input string name, input logic value);
        reads++;
        if ($isunknown(value)) begin
            unknown++;
            $display("FAIL select %b%b: %s = %b after power-up", test_sel1, test_sel0, name, value);
        end
    endtask

    initial begin
        for (int n = 0; n < 4; n++) begin
            for (int floating = 0; floating < 2; floating++) begin
                {test_sel1, test_sel0} = floating ? 2'bzz : 2'bxx;
                #10;
                {test_sel1, test_sel0} = n[1:0];
                #10;
                read_enable("en_det", en_det);
                read_enable("en_rep", en_rep);
                read_enable("en_bias", en_bias);
            end
        end
        $display("lna_decoder_reset_tb: %0d outputs read, %0d unknown", reads, unknown);
        $finish;
    end

endmodule

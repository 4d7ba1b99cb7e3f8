`timescale 1ns / 1ps

// Self-checking testbench of lna_decoder against a reference model
module lna_decoder_tb;

    logic [2:0] code;
    logic en_det, en_rep, en_bias, en_high, en_low;
    int checks = 0;
    int failures = 0;

    // Code bit 2 is gain_low, bits 1 and 0 the select pins
    lna_decoder dut (
        .test_sel1(code[1]),
        .test_sel0(code[0]),
        .gain_low(code[2]),
        .en_det(en_det),
        .en_rep(en_rep),
        .en_bias(en_bias),
        .en_high(en_high),
        .en_low(en_low)
    );

    // Reference model
    // Select n enables the n-th source counted from 1 (detector, replica, bias
    // sense), so bit n of a one-hot word is its enable and select 0 enables
    // none. The gain bit picks one of the two switch enables on its own.
    function automatic logic [5:1] expected(input int n);
        logic [3:0] onehot;
        logic gain_low;
        onehot = 4'b0001 << (n % 4);
        gain_low = n[2];
        return {gain_low, ~gain_low, onehot[3:1]};
    endfunction

    task automatic check(input string name, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("FAIL code %b: %s = %b, expected %b", code, name, actual, wanted);
        end
    endtask

    task automatic apply(input int n);
        logic [5:1] wanted;
        code = n[2:0];
        #10;
        wanted = expected(n);
        check("en_det", en_det, wanted[1]);
        check("en_rep", en_rep, wanted[2]);
        check("en_bias", en_bias, wanted[3]);
        check("en_high", en_high, wanted[4]);
        check("en_low", en_low, wanted[5]);
    endtask

    // Every code, and every change from one code to the next
    initial begin
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                apply(from);
                apply(to);
            end
        end
        $display("lna_decoder_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule

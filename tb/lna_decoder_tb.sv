`timescale 1ns / 1ps

// Self-checking testbench of lna_decoder against a one-hot reference model
module lna_decoder_tb;

    logic [1:0] code;
    logic en_det, en_rep, en_bias;
    int checks = 0;
    int failures = 0;

    lna_decoder dut (
        .test_sel1(code[1]),
        .test_sel0(code[0]),
        .en_det(en_det),
        .en_rep(en_rep),
        .en_bias(en_bias)
    );

    // Reference model
    // Code n enables the n-th source counted from 1 (detector, replica, bias
    // sense), so bit n of a one-hot word is its enable and code 0 enables none.
    function automatic logic [3:1] expected(input int n);
        logic [3:0] onehot;
        onehot = 4'b0001 << n;
        return onehot[3:1];
    endfunction

    task automatic check(input string name, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("FAIL select %b: %s = %b, expected %b", code, name, actual, wanted);
        end
    endtask

    task automatic apply(input int n);
        logic [3:1] wanted;
        code = n[1:0];
        #10;
        wanted = expected(n);
        check("en_det", en_det, wanted[1]);
        check("en_rep", en_rep, wanted[2]);
        check("en_bias", en_bias, wanted[3]);
    endtask

    // Every code, and every change from one code to the next
    initial begin
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                apply(from);
                apply(to);
            end
        end
        $display("lna_decoder_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule

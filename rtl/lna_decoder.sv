// Test mux select decoder and gain step drive of the LNA.
// The two select pins pick at most one analog source for test_out: 01 the
// detector, 10 its replica and 11 the bias sense, while 00 leaves every
// transmission gate open. gain_low picks the gain, 0 for high gain with the
// bypass switches on (en_high) and 1 for low gain with the shunt switch on
// (en_low), so exactly one of the two is asserted. Every enable is active high.
module lna_decoder (
    input  logic test_sel1,
    input  logic test_sel0,
    input  logic gain_low,
    output logic en_det,
    output logic en_rep,
    output logic en_bias,
    output logic en_high,
    output logic en_low
);

    assign en_det  = ~test_sel1 &  test_sel0;
    assign en_rep  =  test_sel1 & ~test_sel0;
    assign en_bias =  test_sel1 &  test_sel0;

    assign en_high = ~gain_low;
    assign en_low  =  gain_low;

endmodule

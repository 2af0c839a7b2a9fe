// keyword_port: a test case of tests/synth.test; an output named logic, which Yosys reads and Icarus refuses
module rb_block (a, logic);
    input a;
    output logic;

    assign logic = ~a;
endmodule

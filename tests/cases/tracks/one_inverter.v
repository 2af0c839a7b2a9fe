// test input of tests/tracks.test: one inverter for a floorplan
module one_inverter (a, y);
    input a;
    output y;
    rb_inv_1 inv (.A(a), .Y(y));
endmodule

module small (a,
    y);
 input a;
 output y;

 wire n;

 sable_inv_x2 u_inv (.A(a),
    .Y(n));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(n),
    .B(a),
    .Y(y));
endmodule

module garbled(a, y);
  input a;
  output y;
  tiny_inv _0_ (
    .A(a),
    .Y(y
  ;
endmodule

module unknown_pin(a, y);
  input a;
  output y;
  tiny_inv _0_ (
    .A(a),
    .Z(y)
  );
endmodule

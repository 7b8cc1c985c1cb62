module missing_pin(a, y);
  input a;
  output y;
  tiny_nand2 _0_ (
    .A(a),
    .Y(y)
  );
endmodule

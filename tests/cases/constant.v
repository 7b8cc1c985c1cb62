module constant(a, y);
  input a;
  output y;
  tiny_nand2 _0_ (
    .A(a),
    .B(1'b1),
    .Y(y)
  );
endmodule

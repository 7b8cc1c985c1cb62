module unconnected(a, y);
  input a;
  output y;
  tiny_nand2 _0_ (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule

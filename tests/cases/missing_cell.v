module missing(a, y);
  input a;
  output y;
  tiny_buf _0_ (
    .A(a),
    .X(y)
  );
endmodule

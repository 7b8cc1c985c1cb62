// outputs first in the cells, inputs listed first here
module simple(a, b, y, bus);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output [1:0] bus;
  wire [1:0] bus;
  wire _0_;
  wire \inner.net ;
  tiny_nand2 _1_ (
    .B(b),
    .A(a),
    .Y(_0_)
  );
  tiny_inv _2_ (
    .A(_0_),
    .Y(\inner.net )
  );
  tiny_inv _3_ (
    .Y(bus[1]),
    .A(\inner.net )
  );
  tiny_tiehi _4_ (
    .L_HI(bus[0])
  );
  assign y = \inner.net ;
endmodule

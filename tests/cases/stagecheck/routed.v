// Written by hand for tests/test_block_stagecheck.py: inv u1 drives xo u2 and inv u3
module top (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire n1;
 wire n2;

 inv u1 (.A(a),
    .Y(n1));
 xo u2 (.A(n1),
    .B(b),
    .X(n2));
 inv u3 (.A(n1),
    .Y(y));
 inv \u4/x  (.A(n2),
    .Y());
endmodule

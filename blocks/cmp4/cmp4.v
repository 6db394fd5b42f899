// Magnitude comparator of two unsigned words.
module cmp4 #(
  parameter WIDTH = 4
) (
  input  [WIDTH-1:0] a,
  input  [WIDTH-1:0] b,
  output             lt,
  output             eq,
  output             gt
);

  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;

endmodule

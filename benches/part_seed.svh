// ----------------------------------------------------------------------
// part_seed.svh    seed of one virtual part, included by the model's
// yield and vote benches
// ----------------------------------------------------------------------

// Neighbouring seeds give nearly equal first draws of $dist_normal, so
// each part's seed is scrambled from the run's seed and its index.
function automatic int part_seed(input int run, input int index, input int stream);
  logic [31:0] x;
  x = 32'(run) * 32'h9e3779b1 + 32'(index) * 32'h85ebca77 + 32'(stream) * 32'hc2b2ae3d;
  x = x ^ (x >> 16);
  x = x * 32'h7feb352d;
  x = x ^ (x >> 15);
  x = x * 32'h846ca68b;
  x = x ^ (x >> 16);
  return int'(x[30:0]) + 1;
endfunction

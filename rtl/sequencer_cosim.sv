// ----------------------------------------------------------------------
// sequencer_cosim.sv    sequencer wrapper for ngspice d_cosim on Icarus
// ----------------------------------------------------------------------
//
// d_cosim (simulation="ivlng") maps one input vector and one output
// vector onto the instance's pins, most significant bit first:
//
//   pin   inputs bit   signal       pin   outputs bit   signal
//   1     11           trim[6]      1     17            half
//   ...   ...          ...          2     16            result[6]
//   7     5            trim[0]      ...   ...           ...
//   8     4            hit          8     10            result[0]
//   9     3            level        9     9             done
//   10    2            start        10    8             busy
//   11    1            rst_n        11    7             strobe
//   12    0            clk          12    6             code[6]
//                                   ...   ...           ...
//                                   18    0             code[0]
//
// VOTES is 1 for transistor-level runs; iverilog -P sequencer_cosim.VOTES=N
// overrides it, and -P sequencer_cosim.SETTLE_LIMIT_CYCLES=N the longest
// wait for a settled channel after start. The slot is 3.5 us here against
// the product's 10 us, to shorten the transistor-level search: the strobe
// still returns 1 us after its leading edge, and with the reset's rest
// time constant under 0.2 us the output settles back to within 20 uV of
// its baseline in the 2.5 us before the next one (row strobe_return).

`timescale 1ns / 1ps

module sequencer_cosim #(
  parameter int VOTES               = 1,
  parameter int PERIOD_CYCLES       = 70,
  parameter int SETTLE_LIMIT_CYCLES = 1000
) (
  input  logic [11:0] inputs,
  output logic [17:0] outputs
);

  logic [6:0] code, result;
  logic       strobe, busy, done, half;

  sequencer #(
    .VOTES               (VOTES),
    .PERIOD_CYCLES       (PERIOD_CYCLES),
    .SETTLE_LIMIT_CYCLES (SETTLE_LIMIT_CYCLES)
  ) core (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .start  (inputs[2]),
    .level  (inputs[3]),
    .hit    (inputs[4]),
    .trim   (inputs[11:5]),
    .code   (code),
    .strobe (strobe),
    .busy   (busy),
    .done   (done),
    .result (result),
    .half   (half)
  );

  assign outputs = {half, result, done, busy, strobe, code};

endmodule

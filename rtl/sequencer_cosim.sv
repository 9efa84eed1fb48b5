// ----------------------------------------------------------------------
// sequencer_cosim.sv    sequencer wrapper for ngspice d_cosim on Icarus
// ----------------------------------------------------------------------
//
// d_cosim (simulation="ivlng") maps one input vector and one output
// vector onto the instance's pins, most significant bit first:
//
//   pin   inputs bit   signal       pin   outputs bit   signal
//   1     11           trim[6]      1     16            result[6]
//   ...   ...          ...          ...   ...           ...
//   7     5            trim[0]      7     10            result[0]
//   8     4            hit          8     9             done
//   9     3            level        9     8             busy
//   10    2            start        10    7             strobe
//   11    1            rst_n        11    6             code[6]
//   12    0            clk          ...   ...           ...
//                                   17    0             code[0]
//
// VOTES is 1 for transistor-level runs; iverilog -P sequencer_cosim.VOTES=N
// overrides it. The slot is 6.5 us here against the product's 10 us, to
// shorten the transistor-level search: the strobe still returns 1 us
// after its leading edge, and the output settles back to within 20 uV of
// its baseline before the next one at ss.

`timescale 1ns / 1ps

module sequencer_cosim #(
  parameter int VOTES         = 1,
  parameter int PERIOD_CYCLES = 130
) (
  input  logic [11:0] inputs,
  output logic [16:0] outputs
);

  logic [6:0] code, result;
  logic       strobe, busy, done;

  sequencer #(
    .VOTES         (VOTES),
    .PERIOD_CYCLES (PERIOD_CYCLES)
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
    .result (result)
  );

  assign outputs = {result, done, busy, strobe, code};

endmodule

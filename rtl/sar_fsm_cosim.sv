// Packed-vector wrapper of sar_fsm for the d_cosim model of ngspice.
`timescale 1ns / 1ps

// The XSPICE instance takes each vector MSB first. Its brackets list the
// pins in the order of the concatenations below:
//   adut [clk en cmp code_in4 code_in3 code_in2 code_in1 code_in0 code_load]
//  +     [code4 code3 code2 code1 code0 done clipped] fsm
module sar_fsm_cosim (
  input  logic [8:0] digital_in,   // {clk, en, cmp, code_in[4:0], code_load}
  output logic [6:0] digital_out   // {code[4:0], done, clipped}
);

  logic [8:0] pins;

  // X FILTER
  // adc_bridge drives an unknown state while its input is between in_low and
  // in_high. Each pin keeps its last known level through that band, because
  // 0 to x and x to 1 are both a posedge in Verilog and would clock the FSM
  // twice on every clk edge.
  always_latch
    for (int i = 0; i < 9; i++)
      if (digital_in[i] === 1'b0 || digital_in[i] === 1'b1)
        pins[i] = digital_in[i];

  sar_fsm fsm (
    .clk       (pins[8]),
    .en        (pins[7]),
    .cmp       (pins[6]),
    .code_in   (pins[5:1]),
    .code_load (pins[0]),
    .code      (digital_out[6:2]),
    .done      (digital_out[1]),
    .clipped   (digital_out[0])
  );

endmodule

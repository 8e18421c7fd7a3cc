// Whole-bench logic: the FSM as in silicon, plus the forced-code stepper of the bench.
`timescale 1ns / 1ps

// The XSPICE instance takes each vector MSB first:
//   alogic [clk en cmp force] [code4 code3 code2 code1 code0 done clipped] logic
// Only one Icarus simulation can run in an ngspice process, so the bench's
// stepper shares this top with the FSM wrapper.
module whole_logic (
  input  logic [3:0] digital_in,   // {clk, en, cmp, force}
  output logic [6:0] digital_out   // {code[4:0], done, clipped}
);

  logic [6:0] fsm_out;
  logic [4:0] landed = 5'd0;
  logic [4:0] step_code;
  logic       force_pin = 1'b0;
  logic       force_raw;

  // X FILTER
  assign force_raw = digital_in[0];

  always_latch
    if (force_raw === 1'b0 || force_raw === 1'b1)
      force_pin = force_raw;

  // STEPPER
  // Latches the calibrated code at done. While force is high the DAC gets the
  // neighbour one step up (one step down at 31) in place of the FSM's code, so
  // the forced window needs no second wake-up.
  always @(posedge fsm_out[1])
    landed <= fsm_out[6:2];

  assign step_code = (landed == 5'd31) ? 5'd30 : landed + 5'd1;

  sar_fsm_cosim fsm (
    .digital_in  ({digital_in[3:1], 5'd0, 1'b0}),
    .digital_out (fsm_out)
  );

  assign digital_out = force_pin ? {step_code, fsm_out[1:0]} : fsm_out;

endmodule

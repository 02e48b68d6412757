// Rotation control: starts and stops the switch pulses and sets their rotation, clocked by PH0.
// EN low, or DIR differing from its synchronised value, stops the switches at once, with or without a
// clock. Once the stop ends, run rises on the second PH0 edge, two revolutions of hold. dir_sel loads
// the synchronised DIR on every edge while EN is high and is cleared behind run in standby.
//
// Raw DIR can only stop the switches, like EN, and only dir_sync and later flops decide when run
// rises and what dir_sel loads. A DIR change while the clock is stopped, even inside the hold, thus
// keeps them open until dir_sel has taken the new DIR. A change while running restarts them in the new
// rotation rather than waiting for the next standby, because EN may be tied high.

`timescale 1ns / 1ps

module ctrl (input logic ph0, input logic en, input logic dir, output logic run, output logic dir_sel);

  logic dir_meta, dir_sync;
  logic en_meta;
  logic stop;
  logic dir_clear;

  // DIR synchroniser
  // It runs in standby too, so a DIR change made there with the clock running is through it by the
  // time EN rises.
  always_ff @(posedge ph0) begin
    dir_meta <= dir;
    dir_sync <= dir_meta;
  end

  // stop and hold
  // The stop clears both flops at once and is released either on an edge, when dir_sync catches up
  // with DIR, or at any time by EN or DIR. en_meta can then settle for a whole period before run
  // samples it, and run's own input is low while the stop is released.
  assign stop = !en || (dir != dir_sync);

  always_ff @(posedge ph0 or posedge stop)
    if (stop) begin
      en_meta <= 1'b0;
      run <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run <= en_meta;
    end

  // rotation select
  // The rotation mux and the pulse enable race in the pulse generator. dir_sync moves only while the
  // stop holds run low, and the hold keeps run low for a period after dir_sel takes it, so dir_sel
  // never moves on an edge where run rises or while it is high. The clear is taken from run so that
  // dir_sel falls behind run on entering standby.
  assign dir_clear = !en && !run;

  always_ff @(posedge ph0 or posedge dir_clear)
    if (dir_clear)
      dir_sel <= 1'b0;
    else
      dir_sel <= dir_sync;

endmodule

// Rotation control: starts and stops the switch pulses and sets their rotation, clocked by PH0.
// EN low clears run at once, with or without a clock, and dir_sel right behind it. After EN rises,
// run goes high on the second PH0 edge, so the switches stay open for two revolutions, and DIR
// reaches dir_sel through a two-flop synchroniser and a staging flop while run is low.
//
// A DIR change while running drops run, loads dir_sel two edges later and restarts the two-edge hold.
// We chose this over holding the change until the next standby because EN may be tied high, and a
// held change would then never reach the switches. The same comparison puts right any power-up
// state, so with EN tied high both outputs are known from the fifth PH0 edge. It also spans the
// synchroniser's first stage, so that on a first start, when the clock has not run in standby, run
// waits for DIR rather than turning the wrong way for a revolution.

`timescale 1ns / 1ps

module ctrl (input logic ph0, input logic en, input logic dir, output logic run, output logic dir_sel);

  logic en_meta;
  logic dir_meta, dir_sync, dir_next;
  logic dir_clear;
  logic steady;

  // DIR synchroniser and staging
  // These run in standby too. A DIR change made while the clock is stopped is seen only once it
  // returns, so run can rise in the old rotation first and then turn round.
  always_ff @(posedge ph0) begin
    dir_meta <= dir;
    dir_sync <= dir_meta;
    dir_next <= dir_sync;
  end

  assign steady = (dir_meta == dir_sync) && (dir_sync == dir_next) && (dir_next == dir_sel);

  // EN synchroniser and hold
  always_ff @(posedge ph0 or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      run <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run <= en_meta && steady;
    end

  // rotation select
  // The rotation mux and the pulse enable race in the pulse generator, so dir_sel never moves on an
  // edge where run rises or falls, and run stays low for a period after it moves. The clear is taken
  // from run so that dir_sel falls behind run on entering standby.
  assign dir_clear = !en && !run;

  always_ff @(posedge ph0 or posedge dir_clear)
    if (dir_clear)
      dir_sel <= 1'b0;
    else
      dir_sel <= dir_next;

endmodule

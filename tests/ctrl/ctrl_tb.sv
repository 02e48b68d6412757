// Self-checking testbench of ctrl, one lane a case, each lane powered up at time zero

`timescale 1ns / 1ps

// Reference model, checks and unknown count for one lane
module ctrl_check #(parameter int LANE = 0) (
  input logic ph0, input logic en, input logic dir, input logic run, input logic dir_sel,
  output int failures, output int unknowns
);

  localparam realtime PERIOD = 2.5;
  localparam int FLUSH_EDGES = 6;

  int edges = 0;

  initial begin
    failures = 0;
    unknowns = 0;
  end

  // Reference model, from the README's table of events at the pins. The synchronised DIR after an
  // edge is DIR as the edge before it saw it. EN low, or DIR differing from the synchronised DIR,
  // is a stop: RUN low at once, with or without a clock. RUN rises on the second edge after a stop
  // ends, so it is high only if no stop was in force at this edge or the one before. While EN is
  // high each edge gives DIR_SEL the synchronised DIR, and EN low clears it behind RUN.
  logic seen = 'x;
  logic synced = 'x;
  logic stopped_now = 'x;
  logic stopped_before = 'x;
  logic model_run = 'x;
  logic model_dir_sel = 'x;

  task automatic fail(input string what);
    failures++;
    if (failures <= 10)
      $display("lane %0d, %0t ps: %s (en %b dir %b run %b dir_sel %b, model %b %b)", LANE, $time, what,
               en, dir, run, dir_sel, model_run, model_dir_sel);
  endtask

  function automatic logic stop_now();
    if (en === 1'b0) return 1'b1;
    if ($isunknown({en, dir, synced})) return 1'bx;
    return dir != synced;
  endfunction

  function automatic logic run_from_stops();
    if (stopped_now === 1'b1 || stopped_before === 1'b1) return 1'b0;
    if (stopped_now === 1'b0 && stopped_before === 1'b0) return 1'b1;
    return 1'bx;
  endfunction

  always @(posedge ph0) begin
    edges++;
    stopped_before = stopped_now;
    stopped_now = stop_now();
    if (en === 1'b1) model_dir_sel = synced;
    synced = seen;
    seen = dir;
    if (stop_now() === 1'b1) begin
      stopped_now = 1'b1;
      stopped_before = 1'b1;
    end
    model_run = run_from_stops();
  end

  always @(en or dir) begin
    #0;
    if (stop_now() === 1'b1) begin
      stopped_now = 1'b1;
      stopped_before = 1'b1;
      model_run = 1'b0;
    end
    if (en === 1'b0) model_dir_sel = 1'b0;
  end

  // Outputs must be known with EN low, and from the sixth edge on in every case
  function automatic bit known_required();
    return en === 1'b0 || edges >= FLUSH_EDGES;
  endfunction

  // sample off the 10 ps grid of clock edges and stimulus
  bit mismatch = 0;
  bit wrong_rotation = 0;
  initial begin
    #0.105;
    forever begin
      if (known_required()) begin
        if ($isunknown(run)) unknowns++;
        if ($isunknown(dir_sel)) unknowns++;
      end
      if (!$isunknown({run, dir_sel, model_run, model_dir_sel}) &&
          (run !== model_run || dir_sel !== model_dir_sel)) begin
        if (!mismatch) fail("outputs differ from the model");
        mismatch = 1;
      end else
        mismatch = 0;
      if (edges >= FLUSH_EDGES && run === 1'b1 && dir_sel !== dir) begin
        if (!wrong_rotation) fail("switches running in a rotation other than DIR's");
        wrong_rotation = 1;
      end else
        wrong_rotation = 0;
      #0.25;
    end
  end

  // standby is immediate
  always @(negedge en) begin
    #0.005;
    if (run !== 1'b0 || dir_sel !== 1'b0) fail("outputs not low at once after EN fell");
  end

  // rules on the order of run and dir_sel
  realtime run_changed = -1.0e9;
  realtime run_dropped = -1.0e9;
  realtime dir_sel_changed = -1.0e9;
  logic run_before = 'x;
  logic dir_sel_before = 'x;

  always @(run) begin
    if (edges >= FLUSH_EDGES && !$isunknown({run_before, run})) begin
      if (run && en !== 1'b1) fail("run high with EN low");
      if (run && $realtime - dir_sel_changed < PERIOD - 0.001) fail("run rose within a period of dir_sel");
      if (!run && en === 1'b1) run_dropped = $realtime;
      run_changed = $realtime;
    end
    run_before = run;
  end

  always @(dir_sel) begin
    if (edges >= FLUSH_EDGES && !$isunknown({dir_sel_before, dir_sel})) begin
      if (run !== 1'b0) fail("dir_sel changed while run was high");
      if (en === 1'b1) begin
        if ($realtime == run_changed) fail("dir_sel changed on the edge where run changed");
        if ($realtime - run_dropped < PERIOD - 0.001) fail("dir_sel changed within a period of run dropping");
      end else if (dir_sel !== 1'b0)
        fail("dir_sel rose in standby");
      dir_sel_changed = $realtime;
    end
    dir_sel_before = dir_sel;
  end

endmodule


module ctrl_tb;

  localparam realtime PERIOD = 2.5;
  localparam int LANES = 12;
  localparam int RANDOM_STEPS = 4000;
  string names [LANES] = '{
    "standby_reset", "en_high_from_zero_dir0", "en_high_from_zero_dir1", "clock_stopped_in_standby",
    "clock_stopped_running", "dir_in_standby", "dir_while_running", "dir_with_en", "en_pulses",
    "random", "random_clock_stops", "dir_with_clock_stopped"
  };

  logic ph0 [LANES];
  bit clock_on [LANES];
  logic en [LANES];
  logic dir [LANES];
  logic run [LANES];
  logic dir_sel [LANES];
  bit [LANES-1:0] done = '0;
  int failure_count [LANES];
  int unknown_count [LANES];

  // one DUT, clock and checker a lane
  for (genvar i = 0; i < LANES; i++) begin : lane
    initial ph0[i] = 1'b0;
    always begin
      #(PERIOD / 2);
      if (clock_on[i]) ph0[i] = !ph0[i];
    end

    ctrl dut (.ph0(ph0[i]), .en(en[i]), .dir(dir[i]), .run(run[i]), .dir_sel(dir_sel[i]));
    ctrl_check #(.LANE(i)) check (.ph0(ph0[i]), .en(en[i]), .dir(dir[i]), .run(run[i]), .dir_sel(dir_sel[i]),
                                  .failures(failure_count[i]), .unknowns(unknown_count[i]));
  end

  // Stimulus moves between rising edges, never on one, so that the DUT and the model sample alike.
  task automatic edges_then(input int lane, input int count, input realtime offset);
    repeat (count) @(posedge ph0[lane]);
    #offset;
  endtask

  // standby from time zero with the clock running, then start and stop
  initial begin
    en[0] = 0; dir[0] = 1; clock_on[0] = 1;
    edges_then(0, 10, 0.4);
    en[0] = 1;
    edges_then(0, 20, 0.7);
    en[0] = 0;
    edges_then(0, 10, 0.4);
    en[0] = 1;
    edges_then(0, 20, 1.9);
    done[0] = 1;
  end

  // EN tied high from time zero, each DIR
  initial begin
    en[1] = 1; dir[1] = 0; clock_on[1] = 1;
    edges_then(1, 40, 0.3);
    done[1] = 1;
  end

  initial begin
    en[2] = 1; dir[2] = 1; clock_on[2] = 1;
    edges_then(2, 40, 0.3);
    done[2] = 1;
  end

  // Clock stopped from time zero in standby, with DIR moving and EN rising and falling, then
  // the clock starts, stops with EN high and restarts.
  initial begin
    en[3] = 0; dir[3] = 1; clock_on[3] = 0;
    #5.33 dir[3] = 0;
    #3.01 dir[3] = 1;
    #7.07 en[3] = 1;
    #10.11 en[3] = 0;
    #4.03 en[3] = 1;
    #3.3 clock_on[3] = 1;
    edges_then(3, 20, 0.6);
    clock_on[3] = 0;
    #9.99 dir[3] = 0;
    #10.01 clock_on[3] = 1;
    edges_then(3, 20, 0.6);
    clock_on[3] = 0;
    #4.44 en[3] = 0;
    #12.12 dir[3] = 1;
    #3.0 clock_on[3] = 1;
    edges_then(3, 10, 0.2);
    en[3] = 1;
    edges_then(3, 20, 0.2);
    done[3] = 1;
  end

  // Clock stopped while running, in each phase, then EN falling with the clock stopped
  initial begin
    en[4] = 0; dir[4] = 1; clock_on[4] = 1;
    edges_then(4, 8, 0.5);
    en[4] = 1;
    edges_then(4, 12, 0.3);
    clock_on[4] = 0;
    #20.02 clock_on[4] = 1;
    edges_then(4, 12, 1.6);
    clock_on[4] = 0;
    #20.02 en[4] = 0;
    #10.01 clock_on[4] = 1;
    edges_then(4, 6, 0.5);
    en[4] = 1;
    edges_then(4, 12, 0.5);
    clock_on[4] = 0;
    #7.77 en[4] = 0;
    #7.77 en[4] = 1;
    #7.77 clock_on[4] = 1;
    edges_then(4, 20, 0.5);
    done[4] = 1;
  end

  // DIR toggled in standby, slowly and on every edge, then EN rising
  initial begin
    en[5] = 0; dir[5] = 0; clock_on[5] = 1;
    edges_then(5, 8, 0.9);
    repeat (4) begin
      dir[5] = !dir[5];
      edges_then(5, 5, 0.9);
    end
    repeat (7) begin
      dir[5] = !dir[5];
      edges_then(5, 1, 0.9);
    end
    en[5] = 1;
    edges_then(5, 20, 0.9);
    en[5] = 0;
    edges_then(5, 3, 0.2);
    dir[5] = !dir[5];
    edges_then(5, 1, 0.2);
    en[5] = 1;
    edges_then(5, 20, 0.2);
    done[5] = 1;
  end

  // DIR toggled while running: single changes, returns after one to five edges, a short glitch
  initial begin
    en[6] = 0; dir[6] = 0; clock_on[6] = 1;
    edges_then(6, 5, 0.6);
    en[6] = 1;
    edges_then(6, 10, 0.6);
    repeat (2) begin
      dir[6] = !dir[6];
      edges_then(6, 15, 0.6);
    end
    for (int gap = 1; gap <= 5; gap++) begin
      dir[6] = !dir[6];
      edges_then(6, gap, 0.6);
      dir[6] = !dir[6];
      edges_then(6, 15, 0.6);
    end
    dir[6] = !dir[6];
    #0.5 dir[6] = !dir[6];
    edges_then(6, 15, 0.3);
    done[6] = 1;
  end

  // DIR changing together with EN, rising and falling
  initial begin
    en[7] = 0; dir[7] = 0; clock_on[7] = 1;
    edges_then(7, 6, 1.1);
    en[7] = 1; dir[7] = 1;
    edges_then(7, 15, 1.1);
    en[7] = 0; dir[7] = 0;
    edges_then(7, 6, 1.1);
    en[7] = 1; dir[7] = 1;
    edges_then(7, 15, 2.4);
    en[7] = 0; dir[7] = 0;
    edges_then(7, 1, 2.4);
    en[7] = 1;
    edges_then(7, 15, 0.1);
    en[7] = 0; dir[7] = 1;
    edges_then(7, 1, 0.1);
    en[7] = 1;
    edges_then(7, 15, 0.1);
    done[7] = 1;
  end

  // EN high pulses around the two-edge hold and short EN low pulses while running, in each rotation
  initial begin
    en[8] = 0; dir[8] = 0; clock_on[8] = 1;
    edges_then(8, 6, 0.3);
    repeat (2) begin
      for (int width = 1; width <= 12; width++) begin
        en[8] = 1;
        #(width * PERIOD / 4);
        en[8] = 0;
        edges_then(8, 3, 0.3);
      end
      en[8] = 1;
      edges_then(8, 10, 0.3);
      for (int width = 1; width <= 12; width++) begin
        en[8] = 0;
        #(width * PERIOD / 4);
        en[8] = 1;
        edges_then(8, 6, 0.3);
      end
      en[8] = 0;
      dir[8] = 1;
      edges_then(8, 6, 0.3);
    end
    done[8] = 1;
  end

  // Seeded random EN and DIR at random points of the period
  initial begin
    int seed;
    int choice;
    seed = 20261220;
    en[9] = 0; dir[9] = 0; clock_on[9] = 1;
    edges_then(9, 6, 0.5);
    repeat (RANDOM_STEPS) begin
      choice = $unsigned($random(seed)) % 16;
      if (choice < 3) en[9] = !en[9];
      else if (choice < 6) dir[9] = !dir[9];
      else if (choice == 6) begin en[9] = !en[9]; dir[9] = !dir[9]; end
      edges_then(9, 1 + $unsigned($random(seed)) % 3, 0.01 * (1 + $unsigned($random(seed)) % 249));
    end
    done[9] = 1;
  end

  // the same with the clock stopped now and then
  initial begin
    int seed;
    int choice;
    seed = 31415926;
    en[10] = 1; dir[10] = 1; clock_on[10] = 1;
    repeat (RANDOM_STEPS) begin
      choice = $unsigned($random(seed)) % 16;
      if (choice < 3) en[10] = !en[10];
      else if (choice < 6) dir[10] = !dir[10];
      else if (choice == 6) clock_on[10] = !clock_on[10];
      if (clock_on[10])
        edges_then(10, 1 + $unsigned($random(seed)) % 3, 0.01 * (1 + $unsigned($random(seed)) % 249));
      else
        #(0.01 * (1 + $unsigned($random(seed)) % 999));
    end
    clock_on[10] = 1;
    edges_then(10, 10, 0.5);
    done[10] = 1;
  end

  // DIR changing while the clock is stopped, first inside the hold after one edge, then before
  // any edge of the hold, then while running. Each restart must leave RUN low until DIR_SEL has
  // taken the new DIR on the third edge, and raise it on the fourth.
  task automatic restart_with(input logic level, input int held_edges);
    en[11] = 0;
    edges_then(11, 6, 0.4);
    en[11] = 1;
    edges_then(11, held_edges, 0.4);
    clock_on[11] = 0;
    #7.3 dir[11] = level;
    #6.1 clock_on[11] = 1;
    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(posedge ph0[11]);
      #0.4;
      if (edge_count < 4 && run[11] !== 1'b0)
        lane[11].check.fail($sformatf("run high on edge %0d after the restart", edge_count));
      if (edge_count >= 4 && run[11] !== 1'b1)
        lane[11].check.fail($sformatf("run low on edge %0d after the restart", edge_count));
      if (dir_sel[11] !== (edge_count < 3 ? !level : level))
        lane[11].check.fail($sformatf("dir_sel %b on edge %0d after the restart", dir_sel[11], edge_count));
    end
  endtask

  initial begin
    en[11] = 0; dir[11] = 0; clock_on[11] = 1;
    edges_then(11, 6, 0.4);
    restart_with(1, 1);
    restart_with(0, 1);
    restart_with(1, 0);
    restart_with(0, 0);
    restart_with(1, 3);
    restart_with(0, 3);
    done[11] = 1;
  end

  // totals once every lane is done; a lane that never finishes stops the run
  initial begin
    int failures;
    int unknowns;
    failures = 0;
    unknowns = 0;
    wait (&done);
    #(2 * PERIOD);
    for (int i = 0; i < LANES; i++) begin
      $display("lane %2d %-26s %6d failures %6d unknown samples", i, names[i], failure_count[i],
               unknown_count[i]);
      failures += failure_count[i];
      unknowns += unknown_count[i];
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "ctrl_tb: a case did not finish by 1 ms");
  end

endmodule

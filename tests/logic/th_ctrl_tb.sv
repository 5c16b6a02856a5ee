`timescale 1ns/1ps

module th_ctrl_tb;

  localparam longint PERIOD_PS = 50000;
  localparam longint HALF_PS = PERIOD_PS / 2;
  localparam longint CLEAR_PS = 20;
  localparam realtime PERIOD = 50.0;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime STROBE = 0.010;
  localparam realtime SKEW = 0.001;
  localparam realtime GLITCH = 0.020;
  localparam int OUTPUTS = 6;
  localparam int SETTLE_PERIODS = 12;

  logic clk = 1'b1;
  logic pd = 1'b1;

  wire [OUTPUTS-1:0] dut_out, first_out, second_out;

  th_ctrl dut (
    .clk(clk), .pd(pd),
    .clk_run(dut_out[0]), .pd_force(dut_out[1]), .wake_short(dut_out[2]),
    .wake_short_b(dut_out[3]), .wake_tie(dut_out[4]), .ready(dut_out[5])
  );

  // Two readings of a PD edge that falls on a CLK edge: PD first, or CLK first. The design
  // may take either, so each stretch between points where the two agree is judged against
  // the reading that it matches better.
  wire clk_late, pd_late;
  assign #(SKEW) clk_late = clk;
  assign #(SKEW) pd_late = pd;

  th_ctrl_model pd_first (
    .clk(clk_late), .pd(pd),
    .clk_run(first_out[0]), .pd_force(first_out[1]), .wake_short(first_out[2]),
    .wake_short_b(first_out[3]), .wake_tie(first_out[4]), .ready(first_out[5])
  );

  th_ctrl_model clk_first (
    .clk(clk), .pd(pd_late),
    .clk_run(second_out[0]), .pd_force(second_out[1]), .wake_short(second_out[2]),
    .wake_short_b(second_out[3]), .wake_tie(second_out[4]), .ready(second_out[5])
  );

  `include "th_ctrl_outputs.svh"

  always #(HALF) clk = ~clk;

  // tallies
  int seed = 1;
  int first_seed;
  int random_episodes = 400;
  string case_name = "power-up";
  bit armed = 1'b0;
  longint checks = 0;
  longint failures = 0;
  longint case_failures = 0;
  longint case_checks = 0;
  int cases = 0;
  int failed_cases = 0;
  int miss_lines = 0;
  int listed_misses = 40;
  longint signal_failures [OUTPUTS+1];
  int first_misses [OUTPUTS];
  int second_misses [OUTPUTS];
  realtime last_strobe = -1.0;

  task automatic report(string text);
    if (miss_lines < listed_misses)
      $display("miss at %0.3f ns in %s: %s", $realtime, case_name, text);
    miss_lines++;
  endtask

  // A stretch closes where both readings hold the same state, or just before the next PD
  // edge on a falling edge of CLK. Its misses are those of the reading that the design
  // followed, and that reading's state is copied into the other.
  int undecided = 0;

  task automatic close_stretch();
    int first_total = 0;
    int second_total = 0;
    bit take_first;
    for (int index = 0; index < OUTPUTS; index++) begin
      first_total += first_misses[index];
      second_total += second_misses[index];
    end
    take_first = first_total <= second_total;
    if (pd_first.edges != clk_first.edges || pd_first.gate != clk_first.gate) begin
      if (first_total == second_total)
        undecided++;
      if (take_first) begin
        clk_first.edges = pd_first.edges;
        clk_first.gate = pd_first.gate;
      end
      else begin
        pd_first.edges = clk_first.edges;
        pd_first.gate = clk_first.gate;
      end
    end
    for (int index = 0; index < OUTPUTS; index++) begin
      signal_failures[index] += take_first ? first_misses[index] : second_misses[index];
      first_misses[index] = 0;
      second_misses[index] = 0;
    end
    failures += take_first ? first_total : second_total;
    case_failures += take_first ? first_total : second_total;
  endtask

  task automatic strobe();
    if ($realtime == last_strobe || !armed)
      return;
    last_strobe = $realtime;
    for (int index = 0; index < OUTPUTS; index++) begin
      checks++;
      case_checks++;
      if (dut_out[index] !== first_out[index])
        first_misses[index]++;
      if (dut_out[index] !== second_out[index])
        second_misses[index]++;
      if (dut_out[index] !== first_out[index] && dut_out[index] !== second_out[index])
        report($sformatf("%s is %b, reference %b", output_name(index), dut_out[index],
                         first_out[index]));
    end
    if (pd_first.edges == clk_first.edges && pd_first.gate == clk_first.gate
        && first_out === second_out)
      close_stretch();
  endtask

  always @(clk) begin
    #(STROBE);
    strobe();
  end

  always @(pd) begin
    #(STROBE);
    strobe();
  end

  // glitches, and clk_run pulses shorter than half a period
  realtime last_change [OUTPUTS];
  logic [OUTPUTS-1:0] last_out;

  initial
    for (int index = 0; index < OUTPUTS; index++)
      last_change[index] = -PERIOD;

  // Where PD and CLK change together, the flops take one reading and the PD gates the other
  // for zero time. That runt is logged apart and not counted, except on clk_run.
  longint last_pd_edge = -1;
  int coincident_runts = 0;

  function automatic bit coincident_runt(int index);
    return index != 0 && $realtime - last_change[index] < GLITCH
           && now_ps() % HALF_PS == 0 && last_pd_edge == now_ps();
  endfunction

  always @(dut_out) begin
    for (int index = 0; index < OUTPUTS; index++)
      if (dut_out[index] !== last_out[index]) begin
        if (armed && coincident_runt(index)) begin
          coincident_runts++;
          if (coincident_runts <= listed_misses)
            $display("runt at %0.3f ns in %s: %s, PD on a CLK edge", $realtime, case_name,
                     output_name(index));
        end
        else if (armed) begin
          checks++;
          case_checks++;
          if (index == 0 && $realtime - last_change[0] < HALF - GLITCH
              || $realtime - last_change[index] < GLITCH) begin
            failures++;
            case_failures++;
            signal_failures[OUTPUTS]++;
            report($sformatf("%s changed %0.3f ns after its last edge", output_name(index),
                             $realtime - last_change[index]));
          end
        end
        last_change[index] = $realtime;
      end
    last_out = dut_out;
  end

  // stimulus
  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  task automatic wait_until(longint time_ps);
    if (time_ps > now_ps())
      #((time_ps - now_ps()) / 1000.0);
  endtask

  function automatic longint rising_after(longint time_ps);
    return (time_ps / PERIOD_PS + 1) * PERIOD_PS;
  endfunction

  // Keep a PD edge on a CLK edge or at least CLEAR_PS from it, so that every strobe sees
  // settled outputs.
  function automatic longint placed(longint time_ps, bit on_edge);
    longint phase = time_ps % HALF_PS;
    longint base = time_ps - phase;
    if (on_edge)
      return phase < HALF_PS / 2 ? base : base + HALF_PS;
    if (phase < CLEAR_PS)
      return base + CLEAR_PS;
    if (phase > HALF_PS - CLEAR_PS)
      return base + HALF_PS - CLEAR_PS;
    return time_ps;
  endfunction

  // at least 0.5 ns from the previous PD edge, keeping the placement
  function automatic longint after(longint from_ps, longint span_ps, bit on_edge);
    longint time_ps = placed(from_ps + span_ps, on_edge);
    while (time_ps < from_ps + 500)
      time_ps += HALF_PS;
    return time_ps;
  endfunction

  task automatic drive_pd(longint time_ps, logic value);
    if (time_ps % PERIOD_PS == HALF_PS) begin
      wait_until(time_ps - 2);
      if (armed)
        close_stretch();
    end
    wait_until(time_ps);
    last_pd_edge = now_ps();
    pd = value;
  endtask

  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    case_checks = 0;
  endtask

  task automatic end_case();
    cases++;
    if (case_failures > 0)
      failed_cases++;
    $display("case %s: %0d failures in %0d checks", case_name, case_failures, case_checks);
  endtask

  // PD low long enough for READY and for both readings to agree
  task automatic settle();
    longint start = rising_after(now_ps()) + PERIOD_PS / 4;
    if (pd)
      drive_pd(start, 1'b0);
    wait_until(start + SETTLE_PERIODS * PERIOD_PS);
  endtask

  // where a PD edge is placed, from a rising edge of CLK
  function automatic longint offset_ps(int where);
    case (where)
      0: return PERIOD_PS / 4;
      1: return 1000;
      2: return HALF_PS - 1000;
      3: return HALF_PS;
      4: return HALF_PS + 1000;
      5: return 3 * PERIOD_PS / 4;
      6: return PERIOD_PS - 1000;
      default: return 0;
    endcase
  endfunction

  function automatic string place_name(int where);
    case (where)
      0: return "mid_track";
      1: return "early_track";
      2: return "late_track";
      3: return "on_falling_edge";
      4: return "early_hold";
      5: return "mid_hold";
      6: return "late_hold";
      default: return "on_rising_edge";
    endcase
  endfunction

  task automatic entry_case(int rise_place, int fall_place);
    longint rise;
    begin_case($sformatf("pd_rise_%s_fall_%s", place_name(rise_place), place_name(fall_place)));
    rise = rising_after(now_ps()) + PERIOD_PS + offset_ps(rise_place);
    drive_pd(rise, 1'b1);
    drive_pd(rising_after(rise) + 3 * PERIOD_PS + offset_ps(fall_place), 1'b0);
    settle();
    end_case();
  endtask

  task automatic pulse_case(int start_place, longint width_ps, string width_name);
    longint rise;
    begin_case($sformatf("pulse_%s_from_%s", width_name, place_name(start_place)));
    rise = rising_after(now_ps()) + PERIOD_PS + offset_ps(start_place);
    drive_pd(rise, 1'b1);
    drive_pd(rise + width_ps, 1'b0);
    settle();
    end_case();
  endtask

  // PD again while the wake or the ready count runs, k falling edges after PD fell
  task automatic reentry_case(int edges_after, bit in_hold, longint width_ps, string width_name);
    longint fall, again;
    if (in_hold)
      begin_case($sformatf("reentry_after_%0d_falling_edges_%s_in_hold", edges_after, width_name));
    else
      begin_case($sformatf("reentry_after_%0d_falling_edges_%s_in_track", edges_after, width_name));
    fall = rising_after(now_ps()) + PERIOD_PS + PERIOD_PS / 4;
    drive_pd(fall, 1'b1);
    fall = fall + 4 * PERIOD_PS;
    drive_pd(fall, 1'b0);
    again = fall + HALF_PS / 2 + (edges_after - 1) * PERIOD_PS
            + (in_hold ? PERIOD_PS / 4 : 3 * PERIOD_PS / 4);
    drive_pd(again, 1'b1);
    drive_pd(again + width_ps, 1'b0);
    settle();
    end_case();
  endtask

  function automatic longint random_ps(longint low, longint high);
    return low + longint'($unsigned($random(seed))) % (high - low + 1);
  endfunction

  // Some PD edges go onto a CLK edge, each once the previous one has been settled.
  longint last_snap_ps = -1000000;

  function automatic longint random_edge(longint from_ps, longint span_ps);
    longint time_ps = after(from_ps, span_ps, 1'b0);
    if ($unsigned($random(seed)) % 100 < 15) begin
      time_ps = after(from_ps, span_ps, 1'b1);
      if (time_ps - last_snap_ps < 3 * PERIOD_PS)
        time_ps = after(from_ps, span_ps, 1'b0);
      else
        last_snap_ps = time_ps;
    end
    return time_ps;
  endfunction

  task automatic random_case();
    longint time_ps, low_ps, high_ps;
    int pick;
    begin_case($sformatf("random_seed_%0d", first_seed));
    time_ps = now_ps();
    for (int episode = 0; episode < random_episodes; episode++) begin
      pick = $unsigned($random(seed)) % 100;
      if (pick < 45)
        high_ps = random_ps(500, PERIOD_PS);
      else if (pick < 85)
        high_ps = random_ps(PERIOD_PS, 6 * PERIOD_PS);
      else
        high_ps = random_ps(6 * PERIOD_PS, 200 * PERIOD_PS);
      pick = $unsigned($random(seed)) % 100;
      if (pick < 40)
        low_ps = random_ps(500, 9 * PERIOD_PS);
      else if (pick < 80)
        low_ps = random_ps(9 * PERIOD_PS, 16 * PERIOD_PS);
      else
        low_ps = random_ps(16 * PERIOD_PS, 40 * PERIOD_PS);
      time_ps = random_edge(time_ps, low_ps);
      drive_pd(time_ps, 1'b1);
      time_ps = random_edge(time_ps, high_ps);
      drive_pd(time_ps, 1'b0);
    end
    settle();
    end_case();
  endtask

  longint widths [9];
  string width_names [9];

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("episodes=%d", random_episodes));
    void'($value$plusargs("misses=%d", listed_misses));
    first_seed = seed;
    for (int index = 0; index <= OUTPUTS; index++)
      signal_failures[index] = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      first_misses[index] = 0;
      second_misses[index] = 0;
    end

    // The flops start unknown, and PD high clears them on the first falling edge.
    @(negedge clk);
    #(STROBE / 2);
    armed = 1'b1;
    begin_case("power_up_release");
    wait_until(3 * PERIOD_PS);
    settle();
    end_case();

    for (int rise_place = 0; rise_place < 8; rise_place++)
      for (int fall_place = 0; fall_place < 8; fall_place++)
        entry_case(rise_place, fall_place);

    widths = '{5 * PERIOD_PS, 2 * PERIOD_PS, 3 * PERIOD_PS / 2, PERIOD_PS, 3 * PERIOD_PS / 4,
               PERIOD_PS / 2, PERIOD_PS / 4, PERIOD_PS / 10, 500};
    width_names = '{"5_periods", "2_periods", "1.5_periods", "1_period", "0.75_period",
                    "0.5_period", "0.25_period", "0.1_period", "0.5_ns"};
    for (int place = 0; place < 8; place++)
      for (int width = 0; width < 9; width++)
        pulse_case(place, widths[width], width_names[width]);

    for (int edges_after = 1; edges_after <= 10; edges_after++)
      for (int in_hold = 0; in_hold < 2; in_hold++) begin
        reentry_case(edges_after, in_hold, 2 * PERIOD_PS, "2_periods");
        reentry_case(edges_after, in_hold, PERIOD_PS / 5, "0.2_period");
      end

    begin_case("long_pd");
    drive_pd(rising_after(now_ps()) + PERIOD_PS / 4, 1'b1);
    wait_until(now_ps() + 200 * PERIOD_PS);
    settle();
    end_case();

    random_case();

    $display("th_ctrl_tb: %0d cases, %0d failed, %0d random episodes, seed %0d",
             cases, failed_cases, random_episodes, first_seed);
    for (int index = 0; index < OUTPUTS; index++)
      $display("failures on %s: %0d", output_name(index), signal_failures[index]);
    $display("failures on edge spacing: %0d", signal_failures[OUTPUTS]);
    $display("zero-width runts with PD on a CLK edge, not counted: %0d", coincident_runts);
    $display("coincidences that neither reading settled: %0d", undecided);
    if (miss_lines > listed_misses)
      $display("%0d more misses not listed", miss_lines - listed_misses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

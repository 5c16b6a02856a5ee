`timescale 1ns/1ps

// Every instance powers up with its flops unknown and PD low, and gets PD at its own place
// in the CLK period. No output may be unknown from one CLK period after PD rises, by which
// time a falling edge of CLK has seen PD high. The window closes once that edge has settled,
// since PD rising on a falling edge may be read as after it.
module th_ctrl_reset_tb;

  localparam realtime PERIOD = 50.0;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime STROBE = 0.010;
  localparam realtime WINDOW = PERIOD;
  localparam int INSTANCES = 8;
  localparam int PD_PERIODS = 6;
  localparam int RUN_PERIODS = 14;
  localparam int LISTED = 40;
  localparam realtime RELEASE = (3 + PD_PERIODS) * PERIOD + PERIOD / 4;

  function automatic realtime assert_time(int index);
    case (index)
      0: return 0.0;
      1: return 2 * PERIOD + PERIOD / 4;
      2: return 2 * PERIOD + 3 * PERIOD / 4;
      3: return 2 * PERIOD;
      4: return 2 * PERIOD + HALF;
      5: return 2 * PERIOD + 0.5;
      6: return 2 * PERIOD + HALF - 0.5;
      default: return 2 * PERIOD + PERIOD - 0.5;
    endcase
  endfunction

  function automatic string place_name(int index);
    case (index)
      0: return "pd_high_from_power_up";
      1: return "pd_rise_mid_track";
      2: return "pd_rise_mid_hold";
      3: return "pd_rise_on_rising_edge";
      4: return "pd_rise_on_falling_edge";
      5: return "pd_rise_early_track";
      6: return "pd_rise_late_track";
      default: return "pd_rise_late_hold";
    endcase
  endfunction

  logic clk = 1'b1;
  always #(HALF) clk = ~clk;

  logic [INSTANCES-1:0] pd;
  wire [5:0] outputs [INSTANCES];
  bit watched [INSTANCES];
  int unknowns [INSTANCES];
  realtime ready_time [INSTANCES];
  int listed = 0;

  `include "th_ctrl_outputs.svh"

  task automatic count_unknowns(int slot, string when);
    logic value;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      value = outputs[slot][bit_index];
      if (value !== 1'b0 && value !== 1'b1) begin
        unknowns[slot]++;
        if (listed < LISTED)
          $display("unknown at %0.3f ns in %s: %s is %b (%s)", $realtime, place_name(slot),
                   output_name(bit_index), value, when);
        listed++;
      end
    end
  endtask

  for (genvar slot = 0; slot < INSTANCES; slot++) begin : dut
    th_ctrl ctrl (
      .clk(clk), .pd(pd[slot]),
      .clk_run(outputs[slot][0]), .pd_force(outputs[slot][1]),
      .wake_short(outputs[slot][2]), .wake_short_b(outputs[slot][3]),
      .wake_tie(outputs[slot][4]), .ready(outputs[slot][5])
    );

    initial begin
      pd[slot] = slot == 0;
      watched[slot] = 1'b0;
      unknowns[slot] = 0;
      ready_time[slot] = -1.0;
      #(assert_time(slot));
      pd[slot] = 1'b1;
      #(WINDOW + STROBE);
      watched[slot] = 1'b1;
      count_unknowns(slot, "end of the window");
      #(RELEASE - $realtime);
      pd[slot] = 1'b0;
    end

    // transitions into an unknown value
    always @(outputs[slot])
      if (watched[slot])
        count_unknowns(slot, "change");

    always @(posedge outputs[slot][5])
      if (ready_time[slot] < 0.0 && watched[slot] && !pd[slot])
        ready_time[slot] = $realtime;
  end

  // strobes after every CLK edge
  always @(clk) begin
    #(STROBE);
    for (int slot = 0; slot < INSTANCES; slot++)
      if (watched[slot])
        count_unknowns(slot, "strobe");
  end

  int total = 0;

  initial begin
    #(RELEASE + RUN_PERIODS * PERIOD);
    for (int slot = 0; slot < INSTANCES; slot++) begin
      // READY that never rises means the outputs never left reset
      if (ready_time[slot] < 0.0) begin
        unknowns[slot]++;
        $display("reset case %s: READY never rose", place_name(slot));
      end
      $display("reset case %s: PD at %0.3f ns, watched from %0.3f ns, READY at %0.3f ns, %0d unknown",
               place_name(slot), assert_time(slot), assert_time(slot) + WINDOW,
               ready_time[slot], unknowns[slot]);
      total += unknowns[slot];
    end
    if (listed > LISTED)
      $display("%0d more unknowns not listed", listed - LISTED);
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule

function automatic string output_name(int index);
  case (index)
    0: return "clk_run";
    1: return "pd_force";
    2: return "wake_short";
    3: return "wake_short_b";
    4: return "wake_tie";
    default: return "ready";
  endcase
endfunction

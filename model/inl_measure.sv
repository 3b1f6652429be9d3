// Transition levels of a converter, their INL, and the K word of a test-mode count.
`timescale 1ns / 1ps

module inl_measure #(parameter int MAX_LEVELS = 8192);

  real level_at[MAX_LEVELS];
  int  code_below[MAX_LEVELS], code_above[MAX_LEVELS];
  int  levels = 0;
  real inl_fit_mv, inl_end_mv;

  // K WORD
  // 4096 count / length rounded half up, held to 12 bits
  function automatic int k_word(input int count, input int length);
    int word;
    word = (4096 * count + length / 2) / length;
    if (word < 0) word = 0;
    if (word > 4095) word = 4095;
    return word;
  endfunction

  // TRANSITIONS
  // Levels past the store are counted, so the judge can refuse the set.
  task automatic add(input real level, input int below, input int above);
    if (levels < MAX_LEVELS) begin
      level_at[levels]   = level;
      code_below[levels] = below;
      code_above[levels] = above;
    end
    levels++;
  endtask

  // INL
  // Each transition is judged against the midpoint of its two codes on the best straight
  // line through all of them, and on the line through the first and the last.
  task automatic judge(output bit valid);
    real x, sx, sy, sxx, sxy, spread, span, slope, offset, deviation;
    inl_fit_mv = 0.0;
    inl_end_mv = 0.0;
    valid = levels >= 2 && levels <= MAX_LEVELS;

    if (valid) begin
      sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
      for (int i = 0; i < levels; i++) begin
        x = (code_below[i] + code_above[i]) / 2.0;
        sx += x; sy += level_at[i]; sxx += x * x; sxy += x * level_at[i];
      end
      spread = levels * sxx - sx * sx;
      span = (code_below[levels - 1] + code_above[levels - 1]) / 2.0
           - (code_below[0] + code_above[0]) / 2.0;
      valid = spread > 0.0 && span != 0.0;
    end

    if (valid) begin
      slope  = (levels * sxy - sx * sy) / spread;
      offset = (sy - slope * sx) / levels;
      for (int i = 0; i < levels; i++) begin
        x = (code_below[i] + code_above[i]) / 2.0;
        deviation = 1e3 * (level_at[i] - (offset + slope * x));
        if (deviation < 0.0) deviation = -deviation;
        if (deviation > inl_fit_mv) inl_fit_mv = deviation;
      end

      slope  = (level_at[levels - 1] - level_at[0]) / span;
      offset = level_at[0] - slope * (code_below[0] + code_above[0]) / 2.0;
      for (int i = 0; i < levels; i++) begin
        x = (code_below[i] + code_above[i]) / 2.0;
        deviation = 1e3 * (level_at[i] - (offset + slope * x));
        if (deviation < 0.0) deviation = -deviation;
        if (deviation > inl_end_mv) inl_end_mv = deviation;
      end
    end
  endtask

endmodule

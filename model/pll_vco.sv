// Banded ring oscillator
`timescale 1ns/1fs
module pll_vco #(
  parameter int POINTS = 512
) (
  input  logic [3:0] band,
  input  real        ring_scale,
  input  logic [63:0] warm,
  input  pll_model_pkg::segment_t segment,
  input  logic       preset,
  input  logic [63:0] preset_phase,
  output logic       ring,
  output logic [63:0] f_now,
  output logic [63:0] kvco_now,
  output int         table_error
);

  // f(band, vctl) from the table, linear between grid points, zero where the ring stops. Rows
  // 16 to 31 hold the warm end's table, which warm (0 to 1) mixes in.
  real    grid_v [0:32*POINTS-1];
  real    grid_f [0:32*POINTS-1];
  integer count [0:31];

  // Phase state: ph cycles since the last rising edge, at time t_ph, on the adopted segment.
  // Reals that change during the run cross ports as bit vectors, which every simulator updates at once.
  real    ph, t_ph;
  pll_model_pkg::segment_t s_segment;
  real    s_scale, s_warm;
  integer s_band;
  integer generation = 0;
  integer edges = 0;

  localparam real H_MAX = 0.5e-9;    // Simpson panel, short against R C2 (25 ns)
  localparam real T_POLL = 1.0e-9;   // re-check of a stopped ring

  initial begin
    ring = 1'b0;
    ph = 0.0;
    t_ph = 0.0;
    s_band = 0;
    s_scale = 1.0;
    s_warm = 0.0;
    s_segment = pll_model_pkg::segment_pack(0.0, 0.0, 0.0, 0.0, 0.0, -1.0, 0.0);
    table_error = 0;
    load_table("bands", 0);
    if ($test$plusargs("bands_warm=")) load_table("bands_warm", 16);
  end

  task automatic load_table(input string plusarg, input integer first);
    string  path, line, text;
    integer fd, k, items, index;
    real    band_value, v, f;
    for (k = 0; k < 16; k = k + 1) count[first + k] = 0;
    if (!$value$plusargs({plusarg, "=%s"}, path)) begin
      $display("error: pll_vco: no +%s= file", plusarg);
      table_error = 1;
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: pll_vco: cannot open %s", path);
      table_error = 1;
      return;
    end
    while (!$feof(fd)) begin
      line = "";
      items = $fgets(line, fd);
      text = "";
      items = $sscanf(line, "%s", text);
      if (items == 1 && text.substr(0, 0) != "#") begin
        items = $sscanf(line, "%g %g %g", band_value, v, f);
        index = $rtoi(band_value);
        if (items != 3 || index < 0 || index > 15 || count[first + index] >= POINTS || f < 0.0) begin
          $display("error: pll_vco: bad line in %s: %s", path, line);
          table_error = 1;
        end else begin
          index = first + index;
          if (count[index] > 0 && v <= grid_v[index * POINTS + count[index] - 1]) begin
            $display("error: pll_vco: vctl not rising in band %0d of %s", index - first, path);
            table_error = 1;
          end
          grid_v[index * POINTS + count[index]] = v;
          grid_f[index * POINTS + count[index]] = f;
          count[index] = count[index] + 1;
        end
      end
    end
    $fclose(fd);
    for (k = 0; k < 16; k = k + 1) if (count[first + k] < 2) begin
      $display("error: pll_vco: band %0d has fewer than two points in %s", k, path);
      table_error = 1;
    end
  endtask

  function automatic real frequency(input integer which, input real v);
    integer low, high, middle, base;
    real    f_low, f_high;
    base = which * POINTS;
    if (v <= grid_v[base]) return grid_f[base];
    if (v >= grid_v[base + count[which] - 1]) return grid_f[base + count[which] - 1];
    low = 0;
    high = count[which] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (grid_v[base + middle] <= v) low = middle;
      else high = middle;
    end
    f_low = grid_f[base + low];
    f_high = grid_f[base + high];
    if (f_low <= 0.0 || f_high <= 0.0) return 0.0;
    return f_low + (f_high - f_low) * (v - grid_v[base + low]) / (grid_v[base + high] - grid_v[base + low]);
  endfunction

  // Mix the two ends' tables while the blocks warm
  function automatic real mixed(input integer which, input real v);
    if (s_warm == 0.0) return frequency(which, v);
    return (1.0 - s_warm) * frequency(which, v) + s_warm * frequency(16 + which, v);
  endfunction

  function automatic real f_at(input real t);
    return s_scale * mixed(s_band, pll_model_pkg::segment_at(s_segment, t));
  endfunction

  // Take the local gain df/dvctl over +-5 mV at time t
  function automatic real gain(input real t);
    real v;
    v = pll_model_pkg::segment_at(s_segment, t);
    return s_scale * (mixed(s_band, v + 0.005) - mixed(s_band, v - 0.005)) / 0.01;
  endfunction

  // Integrate phase = integral of f dt by Simpson's rule
  function automatic real phase_over(input real ta, input real tb);
    integer panels, k;
    real    h, sum;
    panels = 2 * ($rtoi((tb - ta) / (2.0 * H_MAX)) + 1);
    h = (tb - ta) / panels;
    sum = f_at(ta) + f_at(tb);
    for (k = 1; k < panels; k = k + 1) sum = sum + ((k % 2) ? 4.0 : 2.0) * f_at(ta + k * h);
    return sum * h / 3.0;
  endfunction

  // Bring the phase up to t on the old segment, then adopt the new inputs
  task automatic adopt(input real t);
    if (t > t_ph) ph = ph + phase_over(t_ph, t);
    t_ph = t;
    s_segment = segment;
    s_band = $isunknown(band) ? 0 : band;
    s_scale = ring_scale;
    s_warm = $bitstoreal(warm);
  endtask

  // Solve phase(t_ph, t_ph + dt) = 1 - ph by Newton steps, or poll while the ring is stopped
  task automatic schedule();
    real remaining, f_start, f_end, dt, step;
    integer k;
    logic stopped;
    generation = generation + 1;
    f_start = f_at(t_ph);
    f_now = $realtobits(f_start);
    kvco_now = $realtobits(gain(t_ph));
    remaining = 1.0 - ph;
    stopped = (f_start <= 0.0);

    // Give the edge at once when a restart passed it between two polls
    if (remaining <= 0.0) begin
      stopped = 1'b0;
      dt = 0.0;
    end else if (!stopped) begin
      dt = remaining / f_start;
      step = dt;
      for (k = 0; k < 6 && !stopped && (step > 1.0e-16 || step < -1.0e-16); k = k + 1) begin
        f_end = f_at(t_ph + dt);
        if (f_end <= 0.0) stopped = 1'b1;
        else begin
          step = (remaining - phase_over(t_ph, t_ph + dt)) / f_end;
          dt = dt + step;
          if (dt <= 0.0 || dt > 4.0 * remaining / f_start) stopped = 1'b1;
        end
      end
    end
    if (stopped) fork
      poll(t_ph + T_POLL, generation);
    join_none
    else fork
      fire(t_ph + dt, generation);
    join_none
  endtask

  task automatic fire(input real t_edge, input integer mine);
    real period;
    #(pll_model_pkg::delay_to(t_edge, $realtime));
    if (mine == generation) begin
      period = t_edge - t_ph;
      ph = 0.0;
      t_ph = t_edge;
      schedule();

      // Drop a pulse still high 1 fs ahead, so that an edge after a phase preset is not lost
      if (ring === 1'b1) begin
        ring = 1'b0;
        #0.000001;
      end
      ring = 1'b1;
      edges = edges + 1;
      fork
        fall(0.5 * period, edges);
      join_none
    end
  endtask

  task automatic fall(input real after, input integer which);
    #(after * 1.0e9);
    if (which == edges) ring = 1'b0;
  endtask

  task automatic poll(input real t_check, input integer mine);
    #(pll_model_pkg::delay_to(t_check, $realtime));
    if (mine == generation) begin
      adopt(t_check);
      schedule();
    end
  endtask

  always @(segment or band or ring_scale or warm) begin
    adopt($realtime / 1.0e9);
    schedule();
  end

  // Set the phase, as an initial condition on the ring does
  always @(posedge preset) begin
    adopt($realtime / 1.0e9);
    ph = $bitstoreal(preset_phase);
    schedule();
  end

endmodule

// ============================================================================
// lobrf.sv  real-number model of the lobrf register file
// ============================================================================

`timescale 1ns / 1ps

module lobrf #(
  parameter PARAM_FILE = "lobrf_tt.params"
) (
  input  logic       clk,
  input  logic [4:0] raddr,
  input  logic [4:0] waddr,
  input  logic [7:0] din,
  input  logic       we,
  input  logic       sleep,
  output logic [7:0] dout,
  output logic       ready,
  output real        i_vdd
);

  // ---------------------------------------------------------------- parameters
  localparam int COUNT = 12;

  string names [COUNT] = '{"vdd_v", "t_access_ns", "t_hold_ns", "t_sleep_delay_ns",
                           "t_dis_delay_ns", "t_dis_clear_ns", "t_settle_ns",
                           "i_sleep_na", "i_standby_na", "e_idle_pj", "e_read_pj",
                           "e_write_pj"};
  real   values [COUNT];
  string corner = "";
  logic  loaded = 1'b0;

  real vdd_v, t_access_ns, t_hold_ns, t_sleep_delay_ns, t_dis_delay_ns, t_dis_clear_ns;
  real t_settle_ns, i_sleep_na, i_standby_na, e_idle_pj, e_read_pj, e_write_pj;

  // Every name must appear once with a positive value, after the corner.
  task automatic load_parameters(input string file);
    integer fd;
    integer found;
    logic   seen [COUNT];
    string  line;
    string  name;
    real    value;

    foreach (seen[k])
      seen[k] = 1'b0;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "lobrf: cannot open parameter file %s", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
        continue;
      if ($sscanf(line, "%s %s", name, corner) == 2 && name == "corner")
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2 || !(value > 0.0))
        $fatal(1, "lobrf: %s: unreadable line: %s", file, line);
      found = -1;
      foreach (names[k])
        if (name == names[k])
          found = k;
      if (found < 0 || seen[found])
        $fatal(1, "lobrf: %s: unknown or repeated parameter %s", file, name);
      values[found] = value;
      seen[found]   = 1'b1;
    end
    $fclose(fd);
    foreach (seen[k])
      if (!seen[k])
        $fatal(1, "lobrf: %s: parameter %s is missing", file, names[k]);
    if (corner == "")
      $fatal(1, "lobrf: %s: no corner", file);

    vdd_v            = values[0];
    t_access_ns      = values[1];
    t_hold_ns        = values[2];
    t_sleep_delay_ns = values[3];
    t_dis_delay_ns   = values[4];
    t_dis_clear_ns   = values[5];
    t_settle_ns      = values[6];
    i_sleep_na       = values[7];
    i_standby_na     = values[8];
    e_idle_pj        = values[9];
    e_read_pj        = values[10];
    e_write_pj       = values[11];
    if (t_hold_ns >= t_access_ns)
      $fatal(1, "lobrf: %s: output hold %0.3f ns is not below access %0.3f ns",
             file, t_hold_ns, t_access_ns);
  endtask

  // A plusarg overrides the instance's file, for a chip run at another corner.
  initial begin
    string file;
    if (!$value$plusargs("lobrf_params=%s", file))
      file = PARAM_FILE;
    load_parameters(file);
    seq.sleep_delay.delay_ns  = t_sleep_delay_ns;
    seq.dis_delay.rise_ns     = t_dis_delay_ns;
    seq.dis_delay.clear_ns    = t_dis_clear_ns;
    seq.sleep_delay.armed     = 1'b1;
    seq.dis_delay.armed       = 1'b1;
    loaded                    = 1'b1;
  end

  // ---------------------------------------------------------------- sequencer
  logic hdr;
  logic dis;
  logic iso;
  logic pch;

  lobrf_seq seq (
    .clk   (clk),
    .sleep (sleep),
    .hdr   (hdr),
    .dis   (dis),
    .iso   (iso),
    .pch   (pch),
    .ready (ready)
  );

  // ---------------------------------------------------------------- periphery rail
  // VDDP is good t_settle_ns after the header turns on, and lost as soon as
  // it turns off. A later edge of hdr cancels a pending settle.
  logic   vddp_good  = 1'b0;
  integer hdr_edges  = 0;
  integer settle_tag = -1;

  always @(hdr or posedge loaded)
    if (loaded) begin
      hdr_edges = hdr_edges + 1;
      vddp_good = 1'b0;
      if (hdr === 1'b1)
        settle_tag <= #(t_settle_ns) hdr_edges;
    end

  always @(settle_tag)
    if (settle_tag == hdr_edges && hdr === 1'b1 && dis === 1'b0)
      vddp_good = 1'b1;

  // ---------------------------------------------------------------- array
  logic [7:0] word [0:31];
  logic [7:0] data;
  logic       unsure;

  initial dout = 8'bx;

  // ready is sampled before the edge moves it, so a read and a write are
  // performed exactly where ready was high. The read takes the stored word,
  // or X when it cannot be trusted, and dout moves through X from the
  // output hold time to the access time.
  always @(posedge clk) begin
    // Icarus misreads $isunknown of a concatenation, so each is asked alone.
    unsure = !vddp_good || $isunknown(ready) || $isunknown(raddr) || $isunknown(we);
    if (ready !== 1'b0) begin
      data = $isunknown(raddr) ? 8'bx : word[raddr];
      if (unsure || (we !== 1'b0 && waddr === raddr))
        data = 8'bx;
      dout <= #(t_hold_ns)   8'bx;
      dout <= #(t_access_ns) data;
      if (we !== 1'b0) begin
        if (!unsure && !$isunknown(waddr))
          word[waddr] = din;
        else
          for (int w = 0; w < 32; w++)
            if ($isunknown(waddr) || w == waddr)
              word[w] = 8'bx;
      end
    end
  end

  // ---------------------------------------------------------------- supply current
  // While asleep the current is the sleep leakage. Each clock cycle carries
  // its measured energy (idle, read, read and write) over the last period,
  // and a clock stopped for longer than one and a half periods leaves the
  // standby leakage.
  realtime last_edge = -1.0;
  realtime period_ns = 10.0;
  real     energy_pj;
  integer  cycle     = 0;
  integer  stop_tag  = -1;

  function automatic real leakage();
    return (seq.sleep_q === 1'b1) ? i_sleep_na * 1.0e-9 : i_standby_na * 1.0e-9;
  endfunction

  initial i_vdd = 0.0;

  always @(posedge clk) begin
    if (last_edge >= 0.0)
      period_ns = $realtime - last_edge;
    last_edge = $realtime;
    cycle     = cycle + 1;
    if (ready === 1'b1)
      energy_pj = e_read_pj + ((we === 1'b1) ? e_write_pj : 0.0);
    else
      energy_pj = e_idle_pj;
    if (loaded) begin
      i_vdd = (seq.sleep_q === 1'b1) ? leakage()
                                     : energy_pj * 1.0e-12 / (vdd_v * period_ns * 1.0e-9);
      stop_tag <= #(1.5 * period_ns) cycle;
    end
  end

  always @(stop_tag)
    if (stop_tag == cycle)
      i_vdd = leakage();

  always @(seq.sleep_q or posedge loaded)
    if (loaded)
      i_vdd = leakage();

endmodule

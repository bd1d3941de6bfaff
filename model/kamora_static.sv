// =============================================================================
// kamora_static.sv  settled state of the regulation loop
// =============================================================================
// Reads block tables made at one corner and solves the point where the
// rectifier, cut back by the shunts, feeds exactly the load and the control
// blocks, with the amplifier's output consistent with the rail.

module kamora_static;

  localparam int MAX_POINTS = 1024;
  localparam int MAX_GRID   = 32;
  localparam int MAX_NODES  = 96;
  localparam real PLANT_STEP = 1.0e-3;

  // ---------------------------------------------------------------------------
  // Tables
  // ---------------------------------------------------------------------------
  real load_ua;
  real ctrl_rail  [MAX_POINTS];
  real ctrl_vout  [MAX_POINTS];
  real ctrl_ictrl [MAX_POINTS];
  int  ctrl_count;

  real rect_rail  [MAX_GRID];
  real rect_vg    [MAX_GRID];
  real rect_iout  [MAX_GRID];
  real rect_node  [MAX_GRID][MAX_NODES];
  int  rect_count;
  int  node_count;

  // ---------------------------------------------------------------------------
  // Control chain: rail at which the amplifier output reaches vg
  // ---------------------------------------------------------------------------
  function automatic real rail_for_output(real vg);
    for (int i = 1; i < ctrl_count; i++)
      if (ctrl_vout[i-1] <= vg && ctrl_vout[i] > vg)
        return ctrl_rail[i-1] + (ctrl_rail[i] - ctrl_rail[i-1])
               * (vg - ctrl_vout[i-1]) / (ctrl_vout[i] - ctrl_vout[i-1]);
    return (vg < ctrl_vout[0]) ? ctrl_rail[0] : ctrl_rail[ctrl_count-1];
  endfunction

  function automatic real control_current(real rail);
    if (rail <= ctrl_rail[0]) return ctrl_ictrl[0];
    for (int i = 1; i < ctrl_count; i++)
      if (ctrl_rail[i] >= rail)
        return ctrl_ictrl[i-1] + (ctrl_ictrl[i] - ctrl_ictrl[i-1])
               * (rail - ctrl_rail[i-1]) / (ctrl_rail[i] - ctrl_rail[i-1]);
    return ctrl_ictrl[ctrl_count-1];
  endfunction

  // ---------------------------------------------------------------------------
  // Rectifier: the grid rail holds the VG_REG sweep, other rails only vg = 0
  // ---------------------------------------------------------------------------
  real grid_rail;

  function automatic bit on_grid(int i);
    return rect_rail[i] == grid_rail;
  endfunction

  // bracketing grid points around vg on the sweep rail
  function automatic void bracket(real vg, output int low, output int high);
    low = -1;
    high = -1;
    for (int i = 0; i < rect_count; i++) begin
      if (!on_grid(i)) continue;
      if (rect_vg[i] <= vg && (low < 0 || rect_vg[i] > rect_vg[low])) low = i;
      if (rect_vg[i] >= vg && (high < 0 || rect_vg[i] < rect_vg[high])) high = i;
    end
  endfunction

  function automatic real share_of(int low, int high, real vg);
    return (high == low) ? 0.0 : (vg - rect_vg[low]) / (rect_vg[high] - rect_vg[low]);
  endfunction

  // The shunts cut the rectifier nearly exponentially in VG_REG, so the
  // current is interpolated in its logarithm where both ends are positive.
  localparam real LOG_FLOOR = 1.0e-3;

  function automatic real rectifier_current(real vg);
    int  low, high;
    real share;
    bracket(vg, low, high);
    share = share_of(low, high, vg);
    if (rect_iout[low] > LOG_FLOOR && rect_iout[high] > LOG_FLOOR)
      return rect_iout[low] * $pow(rect_iout[high] / rect_iout[low], share);
    return rect_iout[low] + share * (rect_iout[high] - rect_iout[low]);
  endfunction

  function automatic real node_value(real vg, int node);
    int low, high;
    bracket(vg, low, high);
    return rect_node[low][node] + share_of(low, high, vg) * (rect_node[high][node] - rect_node[low][node]);
  endfunction

  // surplus current on the rail; falls as vg rises
  function automatic real surplus(real vg);
    return rectifier_current(vg) - load_ua - control_current(rail_for_output(vg));
  endfunction

  // ---------------------------------------------------------------------------
  // Table reader
  // ---------------------------------------------------------------------------
  task automatic read_tables(string path);
    int    file, count;
    string key;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    ctrl_count = 0;
    rect_count = 0;
    node_count = -1;
    load_ua    = -1.0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key == "load_ua") begin
        if ($fscanf(file, "%f", load_ua) != 1) $fatal(1, "bad load_ua line");
      end else if (key == "ctrl") begin
        if ($fscanf(file, "%f %f %f", ctrl_rail[ctrl_count], ctrl_vout[ctrl_count],
                    ctrl_ictrl[ctrl_count]) != 3) $fatal(1, "bad ctrl line %0d", ctrl_count);
        ctrl_count++;
      end else if (key == "rect") begin
        int nodes;
        if ($fscanf(file, "%f %f %f %d", rect_rail[rect_count], rect_vg[rect_count],
                    rect_iout[rect_count], nodes) != 4) $fatal(1, "bad rect line %0d", rect_count);
        if (node_count >= 0 && nodes != node_count) $fatal(1, "rect lines differ in node count");
        node_count = nodes;
        for (int n = 0; n < nodes; n++)
          if ($fscanf(file, "%f", rect_node[rect_count][n]) != 1) $fatal(1, "short rect line %0d", rect_count);
        rect_count++;
      end else begin
        $fatal(1, "unknown table key %s", key);
      end
    end
    $fclose(file);
    if (load_ua < 0 || ctrl_count < 2 || rect_count < 2) $fatal(1, "tables incomplete");
    for (int i = 1; i < ctrl_count; i++)
      if (ctrl_rail[i] <= ctrl_rail[i-1]) $fatal(1, "ctrl rails do not rise");
  endtask

  // ---------------------------------------------------------------------------
  // Solve
  // ---------------------------------------------------------------------------
  initial begin
    string tables, state, status;
    int    file, low, high, sweep_points, other, same;
    real   vg_low, vg_high, vg_min, vg_max, vg, rail, plant, plant_low, plant_high, gain_rail;

    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "+tables= missing");
    if (!$value$plusargs("state=%s", state)) $fatal(1, "+state= missing");
    read_tables(tables);

    // the sweep rail is the one with the most grid points
    grid_rail = rect_rail[0];
    sweep_points = 0;
    for (int i = 0; i < rect_count; i++) begin
      same = 0;
      for (int j = 0; j < rect_count; j++) if (rect_rail[j] == rect_rail[i]) same++;
      if (same > sweep_points) begin
        sweep_points = same;
        grid_rail = rect_rail[i];
      end
    end
    if (sweep_points < 2) $fatal(1, "VG_REG sweep needs two points");
    vg_low  = 1.0e9;
    vg_high = -1.0e9;
    for (int i = 0; i < rect_count; i++)
      if (on_grid(i)) begin
        if (rect_vg[i] < vg_low) vg_low = rect_vg[i];
        if (rect_vg[i] > vg_high) vg_high = rect_vg[i];
      end

    vg_min = vg_low;
    vg_max = vg_high;
    if (surplus(vg_low) < 0.0) begin
      // shunts off and still short: the rail sits below the set point
      status = "underpowered";
      vg = vg_low;
      other = -1;
      for (int i = 0; i < rect_count; i++)
        if (!on_grid(i) && rect_vg[i] == vg_low) other = i;
      bracket(vg_low, low, high);
      if (other < 0) $fatal(1, "underpowered, and no second rail at vg = %g", vg_low);
      gain_rail = (rect_iout[low] - rect_iout[other]) / (grid_rail - rect_rail[other]);
      rail = grid_rail - surplus(vg_low) / gain_rail;
    end else if (surplus(vg_high) > 0.0) begin
      status = "overpowered";
      vg = vg_high;
      rail = rail_for_output(vg);
    end else begin
      status = "regulating";
      for (int step = 0; step < 60; step++) begin
        vg = 0.5 * (vg_low + vg_high);
        if (surplus(vg) > 0.0) vg_low = vg; else vg_high = vg;
      end
      vg = 0.5 * (vg_low + vg_high);
      rail = rail_for_output(vg);
    end

    plant_low  = (vg - PLANT_STEP < vg_min) ? vg_min : vg - PLANT_STEP;
    plant_high = (vg + PLANT_STEP > vg_max) ? vg_max : vg + PLANT_STEP;
    plant = (rectifier_current(plant_high) - rectifier_current(plant_low)) / (plant_high - plant_low);

    file = $fopen(state, "w");
    if (file == 0) $fatal(1, "cannot write %s", state);
    $fwrite(file, "status %s\n", status);
    $fwrite(file, "rail_v %.9f\n", rail);
    $fwrite(file, "vg_reg_v %.9f\n", vg);
    $fwrite(file, "control_ua %.9f\n", control_current(rail));
    $fwrite(file, "rectifier_ua %.9f\n", rectifier_current(vg));
    $fwrite(file, "plant_ua_per_v %.9f\n", plant);
    for (int n = 0; n < node_count; n++)
      $fwrite(file, "node %0d %.9f\n", n, node_value(vg, n));
    $fclose(file);
    $finish;
  end

endmodule

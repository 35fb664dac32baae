`timescale 1ns/1ps
module kp_pixel_model (
  input  logic        rst_n, az, ad, en, rlat, force_w, enw, colon, rd,  // kp_seq's lines
  input  logic [11:0] g,          // Gray code on the bus (column drivers)
  input  real         v_ramp,     // ramp, V
  input  real         i_det,      // detector current, A
  output logic [11:0] col_out,    // column OUT, Gray; valid 0.6 us after RD rises
  output real         v_int,      // integration node, V
  output real         i_supply    // pixel and column supply current less VDDB, A
);
  // Parameters come from the file named by +kp_model=FILE, one "name value" a line; a table is
  // name_points N and then name[k] lines.
  localparam int MAX_PARAMETERS = 400;
  localparam int MAX_POINTS = 128;
  localparam real REFRESH_NS = 100.0;   // v_int is recomputed this often while integrating

  string file_name;
  string names [0:MAX_PARAMETERS-1];
  real   values [0:MAX_PARAMETERS-1];
  int    count;
  bit    loaded = 1'b0;

  // A line is a name and one number, then nothing or a # comment; "1.2.3" or "0.5V" leaves
  // a third word behind the number and is garbled.
  task automatic read_parameters;
    int fd, line_number, n;
    string line, name, extra;
    real value;
    if (!$value$plusargs("kp_model=%s", file_name))
      $fatal(1, "kp_pixel_model: no parameter file (+kp_model=FILE)");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "kp_pixel_model: cannot read %s", file_name);
    count = 0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      name = "";
      extra = "";
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (!(n == 2 || (n == 3 && extra[0] == "#")))
        $fatal(1, "kp_pixel_model: %s line %0d is not 'name value': %s", file_name, line_number,
               line);
      if (count == MAX_PARAMETERS) $fatal(1, "kp_pixel_model: %s has too many lines", file_name);
      names[count] = name;
      values[count] = value;
      count++;
    end
    $fclose(fd);
  endtask

  // The search starts after the last name found, so a file written in the order read costs
  // one comparison a name.
  int last_found = -1;
  function automatic real parameter_value(input string name);
    int k;
    for (int n = 0; n < count; n++) begin
      k = (last_found + 1 + n) % count;
      if (names[k] == name) begin
        last_found = k;
        return values[k];
      end
    end
    $fatal(1, "kp_pixel_model: %s gives no %s", file_name, name);
    return 0.0;
  endfunction

  // tables: x rising, y linear between points and held beyond the ends
  localparam int C_INT = 0, DETECTOR = 1, VX_OFFSET = 2, DELAY = 3, CONVERSION = 4,
                 DROOP_LOW = 5, DROOP_HIGH = 6, READ = 7, NODE_LEAK = 8, TABLES = 9;
  real table_x [0:TABLES-1][0:MAX_POINTS-1];
  real table_y [0:TABLES-1][0:MAX_POINTS-1];
  int  table_n [0:TABLES-1];

  task automatic read_table(input int id, input string points, input string x, input string y);
    real n;
    n = parameter_value({points, "_points"});
    if (n < 1 || n > MAX_POINTS || n != $rtoi(n))
      $fatal(1, "kp_pixel_model: %s_points in %s is not 1 to %0d", points, file_name, MAX_POINTS);
    table_n[id] = $rtoi(n);
    for (int k = 0; k < table_n[id]; k++) begin
      table_x[id][k] = parameter_value($sformatf("%s[%0d]", x, k));
      table_y[id][k] = parameter_value($sformatf("%s[%0d]", y, k));
      if (k > 0 && table_x[id][k] <= table_x[id][k-1])
        $fatal(1, "kp_pixel_model: %s[%0d] in %s does not rise", x, k, file_name);
    end
  endtask

  function real lookup(input int id, input real x);
    int lo, hi, mid;
    lo = 0;
    hi = table_n[id] - 1;
    if (x <= table_x[id][lo]) return table_y[id][lo];
    if (x >= table_x[id][hi]) return table_y[id][hi];
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (x < table_x[id][mid]) hi = mid; else lo = mid;
    end
    return table_y[id][lo] + (table_y[id][hi] - table_y[id][lo]) * (x - table_x[id][lo]) /
           (table_x[id][hi] - table_x[id][lo]);
  endfunction

  // parameters
  real supply, line_delay, bus_low;
  real reset_level, reset_resistance, reset_step, reset_delay, clamp_level;
  real enable_charge, enable_charge_first, enable_charge_slope;
  real detector_common, shunt_resistance, ramp_resistance;
  real vx_gain, comparator_offset, write_width, write_charge, force_delay, force_charge;
  real current_reset, current_integrate, current_autozero, current_fired, current_force;
  real current_park, current_read;
  real store_high, store_low, bus_coupling;
  real column_reference, column_delay, column_bus_delay, column_idle, column_on, column_read_gain;
  real column_edge_time, column_gray_rise_charge, column_gray_fall_charge, column_enable_rise_charge,
       column_enable_fall_charge, column_colon_rise_charge, column_colon_fall_charge;
  real charge_at [0:MAX_POINTS-1];  // integral of C_INT(V) from the table's first point

  initial begin
    v_int = 0.0;
    i_supply = 0.0;
    col_out = '0;
    read_parameters();
    supply = parameter_value("supply");
    line_delay = parameter_value("line_delay");
    bus_low = parameter_value("bus_low");
    reset_level = parameter_value("reset_level");
    reset_resistance = parameter_value("reset_resistance");
    reset_step = parameter_value("reset_step");
    reset_delay = parameter_value("reset_delay");
    enable_charge = parameter_value("enable_charge");
    enable_charge_first = parameter_value("enable_charge_first");
    enable_charge_slope = parameter_value("enable_charge_slope");
    clamp_level = parameter_value("clamp_level");
    detector_common = parameter_value("detector_common");
    shunt_resistance = parameter_value("shunt_resistance");
    ramp_resistance = parameter_value("ramp_resistance");
    read_table(C_INT, "c_int", "c_int_voltage", "c_int");
    read_table(DETECTOR, "detector", "detector_current", "detector_voltage");
    read_table(NODE_LEAK, "node_leak", "node_leak_voltage", "node_leak");
    vx_gain = parameter_value("vx_gain");
    comparator_offset = parameter_value("comparator_offset");
    write_width = parameter_value("write_width");
    write_charge = parameter_value("write_charge");
    force_delay = parameter_value("force_delay");
    force_charge = parameter_value("force_charge");
    read_table(VX_OFFSET, "vx_offset", "vx_offset_level", "vx_offset");
    read_table(DELAY, "comparator_delay", "comparator_delay_level", "comparator_delay");
    current_reset = parameter_value("current_reset");
    current_integrate = parameter_value("current_integrate");
    current_autozero = parameter_value("current_autozero");
    current_fired = parameter_value("current_fired");
    current_force = parameter_value("current_force");
    current_park = parameter_value("current_park");
    current_read = parameter_value("current_read");
    read_table(CONVERSION, "conversion", "conversion_distance", "conversion_current");
    store_high = parameter_value("store_high");
    store_low = parameter_value("store_low");
    bus_coupling = parameter_value("bus_coupling");
    read_table(DROOP_LOW, "droop_low", "droop_low_level", "droop_low");
    read_table(DROOP_HIGH, "droop_high", "droop_high_level", "droop_high");
    read_table(READ, "read", "read_level", "read_current");
    column_reference = parameter_value("column_reference");
    column_delay = parameter_value("column_delay");
    column_bus_delay = parameter_value("column_bus_delay");
    column_idle = parameter_value("column_idle");
    column_on = parameter_value("column_on");
    column_read_gain = parameter_value("column_read_gain");
    column_edge_time = parameter_value("column_edge_time");
    column_gray_rise_charge = parameter_value("column_gray_rise_charge");
    column_gray_fall_charge = parameter_value("column_gray_fall_charge");
    column_enable_rise_charge = parameter_value("column_enable_rise_charge");
    column_enable_fall_charge = parameter_value("column_enable_fall_charge");
    column_colon_rise_charge = parameter_value("column_colon_rise_charge");
    column_colon_fall_charge = parameter_value("column_colon_fall_charge");
    for (int k = 0; k < table_n[DETECTOR]; k++) begin
      if (table_x[DETECTOR][k] <= 0)
        $fatal(1, "kp_pixel_model: detector_current[%0d] in %s is not positive", k, file_name);
      table_x[DETECTOR][k] = $ln(table_x[DETECTOR][k]);
    end
    if (vx_gain <= 0 || write_width <= 0 || column_edge_time <= 0 || supply <= 0)
      $fatal(1, "kp_pixel_model: %s has a gain, width or time that is not positive", file_name);
    for (int k = 0; k < table_n[C_INT]; k++)
      if (table_y[C_INT][k] <= 0) $fatal(1, "kp_pixel_model: c_int[%0d] is not positive", k);
    charge_at[0] = 0.0;
    for (int k = 1; k < table_n[C_INT]; k++)
      charge_at[k] = charge_at[k-1] + 0.5 * (table_y[C_INT][k] + table_y[C_INT][k-1]) *
                     (table_x[C_INT][k] - table_x[C_INT][k-1]);
    loaded = 1'b1;
    settle();
  end

  function real now();
    return $realtime * 1.0e-9;
  endfunction

  // integration node: Q(V) is the charge that C_INT(V) holds above the table's first point
  function real node_charge(input real v);
    int k, n;
    real c0, slope;
    n = table_n[C_INT];
    if (v <= table_x[C_INT][0]) return table_y[C_INT][0] * (v - table_x[C_INT][0]);
    if (v >= table_x[C_INT][n-1]) return charge_at[n-1] + table_y[C_INT][n-1] * (v - table_x[C_INT][n-1]);
    k = 0;
    while (v > table_x[C_INT][k+1]) k++;
    c0 = table_y[C_INT][k];
    slope = (table_y[C_INT][k+1] - c0) / (table_x[C_INT][k+1] - table_x[C_INT][k]);
    return charge_at[k] + (c0 + 0.5 * slope * (v - table_x[C_INT][k])) * (v - table_x[C_INT][k]);
  endfunction

  function real node_voltage(input real q);
    int k, n;
    real c0, slope, dq;
    n = table_n[C_INT];
    if (q <= 0.0) return table_x[C_INT][0] + q / table_y[C_INT][0];
    if (q >= charge_at[n-1]) return table_x[C_INT][n-1] + (q - charge_at[n-1]) / table_y[C_INT][n-1];
    k = 0;
    while (q > charge_at[k+1]) k++;
    c0 = table_y[C_INT][k];
    slope = (table_y[C_INT][k+1] - c0) / (table_x[C_INT][k+1] - table_x[C_INT][k]);
    dq = q - charge_at[k];
    if (slope == 0.0) return table_x[C_INT][k] + dq / c0;
    return table_x[C_INT][k] + (-c0 + $sqrt(c0 * c0 + 2.0 * slope * dq)) / slope;
  endfunction

  // DI stage: its current i_di flows from INT into DET, where the detector takes i_det and the
  // shunt (V(DET) - V(DETCOM))/R; V(DET) is the DI device's source voltage at i_di.
  real i_di;
  function real di_current(input real i);
    real x;
    x = i;
    repeat (4) begin
      x = i + (lookup(DETECTOR, $ln(x > 1e-15 ? x : 1e-15)) - detector_common) / shunt_resistance;
      if (x < 0.0) x = 0.0;
    end
    return x;
  endfunction

  // node state
  localparam int HELD = 0, INTEGRATING = 1, TRACKING = 2;
  int  node_mode = HELD;
  real node_q, node_t;      // charge on the node at node_t, while integrating
  real i_node;              // current drawn from the node while integrating
  real v_az;                // V(INT) as AZ opened
  int  integration;         // stale integration steps see a newer number
  int  line_event;          // stale delayed line effects see a newer number
  bit  enabled_before;      // EN has risen since time 0
  real kick;                // EN's kick on the node this frame

  // ramp, taken as linear between its changes; latch and decision; conversion current;
  // memory and bus; supply; lines as last seen
  real ramp_last, ramp_t, ramp_slope, ramp_dt, ramp_step;
  real decision_distance;   // V(INT) - V(INT) as AZ opened, at the decision
  bit  armed;               // enabled, latch clear, INT on the ramp, no decision yet
  bit  fired;               // latch set: the one-shot has fired
  bit  deciding;            // decided, WRT not yet up
  bit  write_high;
  bit  fired_by_force;      // the latch was set by FORCE, not by a crossing
  real write_fall;          // when WRT last fell, s
  int  decision;            // stale scheduled decisions see a newer number
  real crossing_wait;       // a forked task reads its arguments when it starts: they stay put
  int  conversion_segment;  // -1 below the table, -2 not yet found
  real segment_low, segment_high, segment_current;
  real sn [0:11];
  real sn_t [0:11];
  logic [11:0] bus;          // each line high (driven to VDDB) or low
  logic [11:0] bus_before;   // the lines before kp_seq's last change
  real bus_t;                // when kp_seq last changed them
  bit  holding;              // a word is stored and not yet read
  real read_sum;
  logic [11:0] read_bits;
  int  read_number;
  real i_pixel, i_column, i_edge;
  real charge, charge_t;     // supply charge drawn since time 0, to charge_t
  real pixel_charge;         // the pixel's part of it
  logic [8:0] lines_last;
  logic [11:0] g_last;
  real i_det_last;

  // The node integrates i_di plus its own leakage, the leakage taken at the voltage of each
  // REFRESH_NS step, on C_INT(V) exactly.
  function real integrated_voltage(input real t);
    real v;
    v = node_voltage(node_q - i_node * (t - node_t));
    return v < clamp_level ? clamp_level : v;
  endfunction

  task start_integrating(input real v);
    node_mode = INTEGRATING;
    node_q = node_charge(v);
    node_t = now();
    i_node = i_di + lookup(NODE_LEAK, v);
    v_int = v;
    integration++;
    fork keep_integrating(integration); join_none
  endtask

  task automatic keep_integrating(input int number);
    real t;
    while (number == integration && node_mode == INTEGRATING) begin
      #(REFRESH_NS);
      if (number == integration && node_mode == INTEGRATING) begin
        t = now();
        v_int = integrated_voltage(t);
        node_q = v_int > clamp_level ? node_q - i_node * (t - node_t) : node_charge(clamp_level);
        node_t = t;
        i_node = i_di + lookup(NODE_LEAK, v_int);
      end
    end
  endtask

  // The row line delays AZ and EN at the pixel by line_delay, and the reset switch lets go
  // reset_delay after RST_N's edge: they move the start and the end of the integration, which
  // the detector current turns into voltage. EN turning on kicks the node by a charge that
  // falls a little with the current, and is larger in the first frame after power-up, where the
  // comparator's parked tail node starts lower.
  // The fit may put the release ahead of the line's edge (reset_delay < 0): the node then
  // starts as if it had integrated that long, since a delay cannot run backwards.
  task automatic release_reset(input int number, input real v);
    if (reset_delay > 0.0) #(reset_delay * 1.0e9);
    if (number == line_event && rst_n && !ad && node_mode == HELD) begin
      start_integrating(v);
      if (reset_delay < 0.0) begin
        node_q = node_q + i_node * reset_delay;
        v_int = integrated_voltage(node_t);
      end
    end
  endtask

  task automatic enable_kick(input int number, input real kick);
    real t;
    #(line_delay * 1.0e9);
    if (number != line_event || node_mode != INTEGRATING || !en) return;
    t = now();
    node_q = node_q - i_node * (t - node_t) + kick + enable_charge_slope * i_di;
    node_t = t;
    v_int = integrated_voltage(t);
  endtask

  task automatic open_autozero(input int number);
    #(line_delay * 1.0e9);
    if (number != line_event || az) return;
    v_az = (node_mode == INTEGRATING) ? integrated_voltage(now()) : v_int;
    decision_distance = (comparator_offset - lookup(VX_OFFSET, v_az)) / vx_gain;
    conversion_segment = -2;
    refresh();
  endtask

  // comparator: VX - VREF = vx_offset + g (V(INT) - V(INT) as AZ opened); it decides at
  // VX - VREF = comparator_offset, and WRT rises comparator_delay later
  task rearm;
    armed = en && !rlat && !az && ad && !fired && !deciding && node_mode == TRACKING;
  endtask

  function real distance(input real t);
    real v;
    v = v_int;
    if (node_mode == TRACKING && ramp_dt > 0.0 && t > ramp_t) v = v + ramp_slope * (t - ramp_t);
    return v - v_az - decision_distance;
  endfunction

  task decide(input real delay);
    deciding = 1'b1;
    decision++;
    rearm();
    fork write_pulse(decision, delay); join_none
  endtask

  task automatic write_pulse(input int number, input real delay);
    #(delay * 1.0e9);
    if (number != decision) return;
    deciding = 1'b0;
    fired = 1'b1;
    write_high = 1'b1;
    rearm();
    refresh();
    #(write_width * 1.0e9);
    if (number != decision) return;
    write_high = 1'b0;
    write_fall = now();
    store();
    refresh();
  endtask

  task automatic scheduled_decision(input int number, input real wait_time);
    #(wait_time * 1.0e9);
    if (number != decision || !armed) return;
    decide(lookup(DELAY, v_az));
  endtask

  // a decision now, or one scheduled inside the ramp's next step
  task check_crossing;
    real x;
    if (!armed) return;
    x = distance(now());
    if (x <= 0.0) decide(lookup(DELAY, v_az));
    else if (ramp_slope < 0.0 && ramp_dt > 0.0 && x + ramp_slope * ramp_dt <= 0.0) begin
      decision++;
      crossing_wait = -x / ramp_slope;
      fork scheduled_decision(decision, crossing_wait); join_none
    end
  endtask

  // The conversion current: the table's mean over the segment that holds the distance at the
  // middle of the ramp's next step.
  task find_segment(input real x);
    int n, k;
    n = table_n[CONVERSION];
    if (x < table_x[CONVERSION][0]) k = -1;
    else begin
      k = 0;
      while (k < n - 1 && x >= table_x[CONVERSION][k+1]) k++;
    end
    conversion_segment = k;
    segment_low = (k < 0) ? -1.0e9 : table_x[CONVERSION][k];
    segment_high = (k >= n - 1) ? 1.0e9 : table_x[CONVERSION][k+1];
    segment_current = (k < 0) ? table_y[CONVERSION][0] :
                      (k >= n - 1) ? table_y[CONVERSION][n-1] :
                      0.5 * (table_y[CONVERSION][k] + table_y[CONVERSION][k+1]);
  endtask

  function real ahead(input real t);
    real x;
    x = distance(t);
    if (ramp_slope < 0.0 && ramp_dt > 0.0) x = x + 0.5 * ramp_slope * ramp_dt;
    return x;
  endfunction

  // memory: each storage node droops at droop(V, bus level) V/s from the level written, and
  // follows its bus line's steps through the write device by bus_coupling
  task droop(input int k, input real t);
    real rate;
    rate = bus[k] ? lookup(DROOP_HIGH, sn[k]) : lookup(DROOP_LOW, sn[k]);
    sn[k] = sn[k] - rate * (t - sn_t[k]);
    sn_t[k] = t;
  endtask

  // each line reaches the bus column_bus_delay after kp_seq changes it
  task store;
    real t;
    logic [11:0] word;
    t = now();
    word = (t - bus_t < column_bus_delay) ? bus_before : bus;
    for (int k = 0; k < 12; k++) begin
      sn[k] = word[k] ? store_high : store_low;
      sn_t[k] = t;
    end
    holding = 1'b1;
  endtask

  task set_bus(input logic [11:0] level, input real t);
    logic [11:0] moved;
    moved = level ^ bus;
    if (moved == '0) return;
    if (holding)
      for (int k = 0; k < 12; k++) if (moved[k]) begin
        droop(k, t);
        sn[k] = sn[k] + (level[k] ? bus_coupling : -bus_coupling) * (supply - bus_low);
      end
    bus_before = bus;
    bus = level;
    bus_t = t;
  endtask

  task automatic column_output(input int number, input logic [11:0] bits);
    #(column_delay * 1.0e9);
    if (number == read_number && colon) col_out = bits;
  endtask

  // supply current
  function real pixel_current();
    if (!rst_n) return current_reset;
    if (!en) return rlat ? current_integrate : (colon ? current_read : current_park);
    if (fired) return force_w ? current_force : current_fired;
    if (az || !ad || node_mode != TRACKING) return current_autozero;
    return segment_current;
  endfunction

  // The column's edges draw their charge over column_edge_time; a pulse still running when the
  // next edge comes hands its rest to the new one, and one that has run out ends at the next
  // change of current, its charge counted to its end.
  real edge_end;

  task refresh;
    real t, i;
    t = $realtime * 1.0e-9;
    charge = charge + i_supply * (t - charge_t);
    pixel_charge = pixel_charge + i_pixel * (t - charge_t);
    if (i_edge != 0.0 && t >= edge_end) begin
      charge = charge - i_edge * (t - edge_end);
      i_edge = 0.0;
    end
    charge_t = t;
    if (node_mode == TRACKING && conversion_segment == -2) find_segment(ahead(t));
    i_pixel = pixel_current();
    if (write_high) i_pixel = i_pixel + (fired_by_force ? force_charge : write_charge) / write_width;
    i_column = colon ? column_on + (rd ? column_read_gain * read_sum : 0.0) : column_idle;
    i = i_pixel + i_column + i_edge;
    if (i != i_supply) i_supply = i;
  endtask

  task add_edge(input real q);
    real t;
    refresh();
    t = charge_t;
    if (i_edge != 0.0) q = q + i_edge * (edge_end - t);
    i_edge = q / column_edge_time;
    edge_end = t + column_edge_time;
    i_supply = i_pixel + i_column + i_edge;
  endtask

  // the state from the lines as they stand, after the parameters are read
  task settle;
    i_edge = 0.0;
    edge_end = 0.0;
    i_pixel = 0.0;
    charge = 0.0;
    pixel_charge = 0.0;
    charge_t = now();
    decision = 0;
    read_number = 0;
    fired = 1'b0;
    deciding = 1'b0;
    write_high = 1'b0;
    fired_by_force = 1'b0;
    enabled_before = 1'b0;
    write_fall = -1.0;
    holding = 1'b0;
    read_sum = 0.0;
    ramp_last = v_ramp;
    ramp_t = now();
    ramp_slope = 0.0;
    ramp_dt = 0.0;
    ramp_step = 0.0;
    i_det_last = i_det;
    i_di = di_current(i_det);
    lines_last = {rst_n, az, ad, en, rlat, force_w, enw, colon, rd};
    g_last = g;
    bus = '0;
    bus_before = '0;
    bus_t = -1.0;
    v_az = reset_level;
    decision_distance = 0.0;
    conversion_segment = -2;
    for (int k = 0; k < 12; k++) begin
      sn[k] = store_low;
      sn_t[k] = now();
    end
    if (!rst_n) begin
      node_mode = HELD;
      v_int = reset_level - i_di * reset_resistance;
    end else if (ad) begin
      node_mode = TRACKING;
      v_int = v_ramp - i_di * ramp_resistance;
    end else start_integrating(reset_level);
    rearm();
    refresh();
  endtask

  // kp_seq sets some lines twice on one edge (a default, then the phase's level), so a line may
  // wake this block without changing: act only on real changes, in the order below.
  always @(rst_n or az or ad or en or rlat or force_w or enw or colon or rd)
    if (loaded && {rst_n, az, ad, en, rlat, force_w, enw, colon, rd} !== lines_last) lines();

  task lines;
    logic [8:0] now_lines, changed;
    real t;
    t = now();
    now_lines = {rst_n, az, ad, en, rlat, force_w, enw, colon, rd};
    for (int k = 0; k < 9; k++) changed[k] = now_lines[k] !== lines_last[k];
    lines_last = now_lines;
    // reset and integration
    if (changed[8]) begin
      line_event++;
      if (!rst_n) begin
        node_mode = HELD;
        v_int = reset_level - i_di * reset_resistance;
      end else if (!ad)
        fork release_reset(line_event, reset_level - i_di * reset_resistance + reset_step); join_none
    end
    // AZ opening samples V(INT) on C_S
    if (changed[7] && !az) fork open_autozero(line_event); join_none
    // AD: INT follows the ramp, or integrates again from where the ramp left it
    if (changed[6]) begin
      if (ad) begin
        node_mode = TRACKING;
        v_int = v_ramp - i_di * ramp_resistance;
        conversion_segment = -2;
      end else if (rst_n) start_integrating(v_int);
    end
    // EN parks both stages; RLAT clears the latch
    if (changed[5] && en) begin
      kick = enabled_before ? enable_charge : enable_charge_first;
      enabled_before = 1'b1;
      if (node_mode == INTEGRATING) fork enable_kick(line_event, kick); join_none
    end
    if (changed[5] && !en && deciding) begin
      decision++;
      deciding = 1'b0;
    end
    if (changed[4] && rlat) begin
      decision++;
      fired = 1'b0;
      deciding = 1'b0;
      write_high = 1'b0;
      fired_by_force = 1'b0;
    end
    // FORCE sets a latch not yet set
    rearm();
    if (changed[3] && force_w && !fired) begin
      fired_by_force = 1'b1;
      decide(force_delay);
    end
    // the column's drivers follow G while ENW is high; its clamp holds every line low while
    // COLON is high, and an undriven line keeps its level
    if (changed[2]) add_edge(enw ? column_enable_rise_charge : column_enable_fall_charge);
    if (colon) set_bus('0, t);
    else if (enw) set_bus(g, t);
    // column read: each bit's read current against the reference
    if (changed[1]) begin
      add_edge(colon ? column_colon_rise_charge : column_colon_fall_charge);
      if (!colon) begin
        read_number++;
        col_out = '0;
        holding = 1'b0;
      end
    end
    if (changed[0] && rd && colon) begin
      read_sum = 0.0;
      for (int k = 0; k < 12; k++) begin
        real i;
        droop(k, t);
        i = lookup(READ, sn[k]);
        read_bits[k] = i > column_reference;
        read_sum = read_sum + i;
      end
      read_number++;
      fork column_output(read_number, read_bits); join_none
    end
    check_crossing();
    refresh();
  endtask

  // A Gray edge charges the column driver's gates. G changes every code, so this path calls
  // nothing: it settles the charge, moves the bus and starts the edge's pulse in place.
  always @(g) if (loaded && g !== g_last) begin
    logic [11:0] rose, fell;
    real t, q;
    t = $realtime * 1.0e-9;
    rose = g & ~g_last;
    fell = g_last & ~g;
    g_last = g;
    if (enw && !colon && g !== bus) begin
      if (holding) set_bus(g, t);
      else begin
        bus_before = bus;
        bus = g;
        bus_t = t;
      end
    end
    charge = charge + i_supply * (t - charge_t);
    pixel_charge = pixel_charge + i_pixel * (t - charge_t);
    q = $countones(rose) * column_gray_rise_charge + $countones(fell) * column_gray_fall_charge;
    if (i_edge != 0.0) begin
      if (t < edge_end) q = q + i_edge * (edge_end - t);
      else charge = charge - i_edge * (t - edge_end);
    end
    charge_t = t;
    i_edge = q / column_edge_time;
    edge_end = t + column_edge_time;
    i_supply = i_pixel + i_column + i_edge;
  end

  always @(i_det) if (loaded && i_det != i_det_last) begin
    i_det_last = i_det;
    i_di = di_current(i_det);
    if (node_mode == INTEGRATING) start_integrating(integrated_voltage(now()));
    if (node_mode == HELD) v_int = reset_level - i_di * reset_resistance;
    if (node_mode == TRACKING) v_int = v_ramp - i_di * ramp_resistance;
    refresh();
  end

  // The ramp wakes every pixel once a code, so this path calls nothing in the common case.
  always @(v_ramp) if (loaded && v_ramp != ramp_last) begin
    real t, x;
    t = $realtime * 1.0e-9;
    ramp_step = ramp_dt;
    ramp_dt = t - ramp_t;
    // a change after a hold or a jump gives no slope; two equal steps in a row do
    ramp_slope = (ramp_dt > 0.0 && ramp_step > 0.0 && ramp_dt < 1.01 * ramp_step &&
                  ramp_dt > 0.99 * ramp_step) ? (v_ramp - ramp_last) / ramp_dt : 0.0;
    ramp_last = v_ramp;
    ramp_t = t;
    if (node_mode == TRACKING) begin
      v_int = v_ramp - i_di * ramp_resistance;
      x = v_int - v_az - decision_distance;
      if (armed) begin
        decision++;
        if (x <= 0.0) decide(lookup(DELAY, v_az));
        else if (ramp_slope < 0.0 && x + ramp_slope * ramp_dt <= 0.0) begin
          decision++;
          crossing_wait = -x / ramp_slope;
          fork scheduled_decision(decision, crossing_wait); join_none
        end
      end
      if (ramp_slope < 0.0) x = x + 0.5 * ramp_slope * ramp_dt;
      if (x < segment_low || x >= segment_high) begin
        find_segment(x);
        refresh();
      end
    end
  end
endmodule

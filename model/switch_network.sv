module switch_network;
  localparam int PATHS = 5, PHASES = 10, PLATES = 10, SIDES = 6, NODES = PLATES + SIDES, MOST_SEGMENTS = 24;
  localparam int WIDTH = 2 * NODES + SIDES;
  localparam real PI = 3.14159265358979323846;

  // circuit, plates 2p and 2p + 1 of path p, then branch sides ap an bp bn cp cn
  real r_conn, r_pair;
  real period, if_frequency, step_limit;
  real side_conductance [0:SIDES*SIDES-1], side_capacitance [0:SIDES*SIDES-1];
  real r_link [0:PHASES*PLATES-1], r_zero_slot [0:PHASES-1];
  real capacitance [0:NODES*NODES-1], node_capacitance [0:NODES*NODES-1];
  real rise [0:PHASES-1], fall [0:PHASES-1];

  // one segment between two edges
  int segments;
  real segment_start [0:MOST_SEGMENTS-1], segment_length [0:MOST_SEGMENTS-1];
  int substeps [0:MOST_SEGMENTS-1], conducting [0:MOST_SEGMENTS-1];
  real step_matrix [0:MOST_SEGMENTS*NODES*NODES-1];
  real drive_matrix [0:MOST_SEGMENTS*NODES*SIDES-1];
  real monodromy [0:NODES*NODES-1];

  // norton currents into the sides, and results
  real source_re [0:SIDES-1], source_im [0:SIDES-1];
  real if_re [0:PATHS-1], if_im [0:PATHS-1];
  real common_re [0:PATHS-1], common_im [0:PATHS-1];

  // work
  real conductance [0:NODES*NODES-1], drive [0:NODES*SIDES-1], augmented [0:NODES*WIDTH-1];
  real x_re [0:NODES-1], x_im [0:NODES-1], next_re [0:NODES-1], next_im [0:NODES-1];
  real load_re [0:NODES-1], load_im [0:NODES-1], start_re [0:NODES-1], start_im [0:NODES-1];
  real system_re [0:NODES*NODES-1], system_im [0:NODES*NODES-1];
  real if_sum_re [0:PATHS-1], if_sum_im [0:PATHS-1], common_sum_re [0:PATHS-1], common_sum_im [0:PATHS-1];
  real if_point_re [0:PATHS-1], if_point_im [0:PATHS-1], common_point_re [0:PATHS-1], common_point_im [0:PATHS-1];

  task automatic set_network(input real mean_connection, input real pair, input real lo_frequency,
                             input real intermediate_frequency, input real step);
    r_conn = mean_connection;
    r_pair = pair;
    period = 1.0 / lo_frequency;
    if_frequency = intermediate_frequency;
    step_limit = step;
    for (int i = 0; i < NODES * NODES; i++)
      capacitance[i] = 0;
    for (int i = 0; i < PHASES * PLATES; i++)
      r_link[i] = 0;
    for (int k = 0; k < PHASES; k++)
      r_zero_slot[k] = 0;
  endtask

  // the connection that phase closes to plate
  task automatic set_connection(input int phase, input int plate, input real resistance);
    r_link[phase * PLATES + plate] = resistance;
  endtask

  task automatic set_zero_slot(input int phase, input real resistance);
    r_zero_slot[phase] = resistance;
  endtask

  // one capacitor, to ground when both nodes are the same
  task automatic add_capacitance(input int first, input int second, input real farads);
    if (!(farads >= 0 && farads - farads == 0.0))
      $fatal(1, "switch_network: a capacitance of %g F between nodes %0d and %0d", farads, first, second);
    capacitance[first * NODES + first] += farads;
    if (first != second) begin
      capacitance[second * NODES + second] += farads;
      capacitance[first * NODES + second] -= farads;
      capacitance[second * NODES + first] -= farads;
    end
  endtask

  // the sides' own admittance, current into row per volt on column, without the connections
  task automatic set_side(input int row, input int column, input real conductance, input real farads);
    side_conductance[row * SIDES + column] = conductance;
    side_capacitance[row * SIDES + column] = farads;
  endtask

  task automatic set_edges(input int phase, input real rise_time, input real fall_time);
    rise[phase] = rise_time;
    fall[phase] = fall_time;
  endtask

  task automatic set_source(input int side, input real current_re, input real current_im);
    source_re[side] = current_re;
    source_im[side] = current_im;
  endtask

  // conductance of the front-end bench's load on a side, B serving two paths and so seeing two connections
  // The bench loads each side with copies of one connection, so the load is the mean connection.
  function automatic real bench_load(input int side);
    return (side == 2 || side == 3) ? 2.0 / r_conn : 1.0 / r_conn;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real wrap(input real time_value);
    return time_value - period * $floor(time_value / period);
  endfunction

  // the switch map's weight index (k - 2p) mod 10, 0 and 5 for the zero slot
  function automatic int weight_index(input int phase, input int path);
    return (phase - 2 * path + PHASES) % PHASES;
  endfunction

  task automatic check_circuit();
    if (!(r_conn > 0 && r_pair > 0))
      $fatal(1, "switch_network: r_conn %g and r_pair %g must be positive", r_conn, r_pair);
    for (int k = 0; k < PHASES; k++) begin
      if (!(r_zero_slot[k] > 0))
        $fatal(1, "switch_network: the zero slot of phase %0d has %g ohm", k, r_zero_slot[k]);
      for (int plate = 0; plate < PLATES; plate++)
        if (weight_index(k, plate / 2) % 5 != 0 && !(r_link[k * PLATES + plate] > 0))
          $fatal(1, "switch_network: the connection of phase %0d to plate %0d has %g ohm", k, plate,
                 r_link[k * PLATES + plate]);
    end
    for (int plate = 0; plate < PLATES; plate++)
      if (!(capacitance[plate * NODES + plate] > 0))
        $fatal(1, "switch_network: plate %0d has no capacitance", plate);
    if (!(period > 0 && if_frequency > 0 && if_frequency < 0.5 / period))
      $fatal(1, "switch_network: f_if %g must lie between 0 and half of f_lo %g", if_frequency, 1.0 / period);
    if (!(step_limit > 0))
      $fatal(1, "switch_network: the step %g must be positive", step_limit);
    for (int side = 0; side < SIDES; side++)
      if (!(side_conductance[side * SIDES + side] > 0))
        $fatal(1, "switch_network: side %0d has %g S of its own, not a positive conductance", side,
               side_conductance[side * SIDES + side]);
    for (int k = 0; k < PHASES; k++)
      if (!(fall[k] > rise[k] && fall[k] - rise[k] < period))
        $fatal(1, "switch_network: phase %0d rises at %g s and falls at %g s, not within one LO period after",
               k, rise[k], fall[k]);
  endtask

  // segments between the edges, with the phases that conduct in each
  task automatic split_period();
    real boundary [0:2*PHASES+1];
    real middle, swap;
    int boundaries = 0;
    boundary[boundaries++] = 0.0;
    for (int k = 0; k < PHASES; k++) begin
      boundary[boundaries++] = wrap(rise[k]);
      boundary[boundaries++] = wrap(fall[k]);
    end
    for (int i = 1; i < boundaries; i++)
      for (int j = i; j > 0 && boundary[j] < boundary[j-1]; j--) begin
        swap = boundary[j];
        boundary[j] = boundary[j-1];
        boundary[j-1] = swap;
      end
    boundary[boundaries++] = period;

    // edges closer than a few attoseconds are one edge
    segments = 0;
    for (int i = 0; i + 1 < boundaries; i++)
      if (boundary[i+1] - boundary[i] > 1e-9 * period) begin
        segment_start[segments] = boundary[i];
        segment_length[segments] = boundary[i+1] - boundary[i];
        substeps[segments] = int'($ceil(segment_length[segments] / step_limit));
        middle = boundary[i] + segment_length[segments] / 2.0;
        conducting[segments] = 0;
        for (int k = 0; k < PHASES; k++)
          if (wrap(middle - rise[k]) < fall[k] - rise[k])
            conducting[segments] |= 1 << k;
        segments++;
      end
  endtask

  task automatic resistor(input int first, input int second, input real resistance);
    real g = 1.0 / resistance;
    conductance[first * NODES + first] += g;
    conductance[second * NODES + second] += g;
    conductance[first * NODES + second] -= g;
    conductance[second * NODES + first] -= g;
  endtask

  task automatic connect(input int phase, input int branch, input int path, input bit crossed);
    int plus = PLATES + 2 * branch + (crossed ? 1 : 0);
    int minus = PLATES + 2 * branch + (crossed ? 0 : 1);
    resistor(plus, 2 * path, r_link[phase * PLATES + 2 * path]);
    resistor(minus, 2 * path + 1, r_link[phase * PLATES + 2 * path + 1]);
  endtask

  // node equations c dx/dt = -conductance x + drive v for one set of closed switches
  // Phases k and k + 5 never overlap, so a path's two zero slots are never closed together.
  task automatic build_network(input int mask);
    for (int i = 0; i < NODES * NODES; i++)
      conductance[i] = 0;
    for (int i = 0; i < NODES * SIDES; i++)
      drive[i] = 0;

    for (int p = 0; p < PATHS; p++)
      resistor(2 * p, 2 * p + 1, r_pair);
    for (int k = 0; k < PHASES; k++)
      if (mask & (1 << k))
        for (int p = 0; p < PATHS; p++)
          case (weight_index(k, p))
            0, 5: resistor(2 * p, 2 * p + 1, r_zero_slot[k]);
            1, 4: connect(k, 0, p, 0);
            2, 3: connect(k, 1, p, 0);
            6, 9: connect(k, 2, p, 1);
            7, 8: connect(k, 1, p, 1);
          endcase

    // each side's own admittance, its norton current driven in
    for (int row = 0; row < SIDES; row++) begin
      for (int column = 0; column < SIDES; column++)
        conductance[(PLATES + row) * NODES + PLATES + column] += side_conductance[row * SIDES + column];
      drive[(PLATES + row) * SIDES + row] = 1.0;
    end
  endtask

  // trapezoidal step (c/h + G/2) x1 = (c/h - G/2) x0 + drive (v0 + v1) / 2, solved once a segment
  // A side without wiring (a schematic array) holds no charge and its row is algebraic. The step then keeps
  // the side's mean over each step right, which is all that the plates see, though the side itself may ring.
  task automatic build_step(input int segment);
    real h = segment_length[segment] / substeps[segment];
    real pivot, factor, swap, charge;
    int best;
    build_network(conducting[segment]);
    for (int i = 0; i < NODES; i++) begin
      for (int j = 0; j < NODES; j++) begin
        charge = node_capacitance[i * NODES + j] / h;
        augmented[i * WIDTH + j] = conductance[i * NODES + j] / 2.0 + charge;
        augmented[i * WIDTH + NODES + j] = -conductance[i * NODES + j] / 2.0 + charge;
      end
      for (int side = 0; side < SIDES; side++)
        augmented[i * WIDTH + 2 * NODES + side] = drive[i * SIDES + side];
    end

    for (int column = 0; column < NODES; column++) begin
      best = column;
      for (int i = column + 1; i < NODES; i++)
        if (magnitude(augmented[i * WIDTH + column]) > magnitude(augmented[best * WIDTH + column]))
          best = i;
      if (best != column)
        for (int j = 0; j < WIDTH; j++) begin
          swap = augmented[column * WIDTH + j];
          augmented[column * WIDTH + j] = augmented[best * WIDTH + j];
          augmented[best * WIDTH + j] = swap;
        end
      pivot = augmented[column * WIDTH + column];
      if (!(magnitude(pivot) > 0))
        $fatal(1, "switch_network: the step matrix of segment %0d is singular", segment);
      for (int j = 0; j < WIDTH; j++)
        augmented[column * WIDTH + j] /= pivot;
      for (int i = 0; i < NODES; i++)
        if (i != column) begin
          factor = augmented[i * WIDTH + column];
          for (int j = 0; j < WIDTH; j++)
            augmented[i * WIDTH + j] -= factor * augmented[column * WIDTH + j];
        end
    end

    for (int i = 0; i < NODES; i++) begin
      for (int j = 0; j < NODES; j++)
        step_matrix[(segment * NODES + i) * NODES + j] = augmented[i * WIDTH + NODES + j];
      for (int side = 0; side < SIDES; side++)
        drive_matrix[(segment * NODES + i) * SIDES + side] = augmented[i * WIDTH + 2 * NODES + side];
    end
  endtask

  // step matrices and monodromy for the sides' admittance in use
  task automatic prepare();
    check_circuit();
    for (int i = 0; i < NODES * NODES; i++)
      node_capacitance[i] = capacitance[i];
    for (int row = 0; row < SIDES; row++)
      for (int column = 0; column < SIDES; column++)
        node_capacitance[(PLATES + row) * NODES + PLATES + column] += side_capacitance[row * SIDES + column];
    split_period();
    for (int s = 0; s < segments; s++)
      build_step(s);

    // monodromy, one column per unit start with the sources off
    for (int side = 0; side < SIDES; side++)
      set_source(side, 0, 0);
    for (int column = 0; column < NODES; column++) begin
      for (int i = 0; i < NODES; i++) begin
        x_re[i] = (i == column) ? 1.0 : 0.0;
        x_im[i] = 0;
      end
      run_period(0.0, 0);
      for (int i = 0; i < NODES; i++)
        monodromy[i * NODES + column] = x_re[i];
    end
  endtask

  // IF phasor and common mode at the tone of the present state, per path
  task automatic sample(input real if_cos, input real if_sin, input real tone_cos, input real tone_sin);
    real difference_re, difference_im, mean_re, mean_im;
    for (int p = 0; p < PATHS; p++) begin
      difference_re = x_re[2 * p] - x_re[2 * p + 1];
      difference_im = x_im[2 * p] - x_im[2 * p + 1];
      mean_re = (x_re[2 * p] + x_re[2 * p + 1]) / 2.0;
      mean_im = (x_im[2 * p] + x_im[2 * p + 1]) / 2.0;
      if_point_re[p] = difference_re * if_cos + difference_im * if_sin;
      if_point_im[p] = difference_im * if_cos - difference_re * if_sin;
      common_point_re[p] = mean_re * tone_cos + mean_im * tone_sin;
      common_point_im[p] = mean_im * tone_cos - mean_re * tone_sin;
    end
  endtask

  task automatic accumulate(input real weight);
    for (int p = 0; p < PATHS; p++) begin
      if_sum_re[p] += weight * if_point_re[p];
      if_sum_im[p] += weight * if_point_im[p];
      common_sum_re[p] += weight * common_point_re[p];
      common_sum_im[p] += weight * common_point_im[p];
    end
  endtask

  // one LO period from the present state with the complex source v e^(j w t)
  task automatic run_period(input real frequency, input bit integrate);
    real omega = 2.0 * PI * frequency;
    real omega_if = 2.0 * PI * if_frequency;
    real h, t, tone_re, tone_im, turn_re, turn_im, later_re, later_im, mean_re, mean_im;
    real if_cos, if_sin, if_turn_cos, if_turn_sin, rotated;
    int base, drive_base, row;
    for (int s = 0; s < segments; s++) begin
      h = segment_length[s] / substeps[s];
      t = segment_start[s];
      base = s * NODES * NODES;
      drive_base = s * NODES * SIDES;
      for (int i = 0; i < NODES; i++) begin
        load_re[i] = 0;
        load_im[i] = 0;
        for (int side = 0; side < SIDES; side++) begin
          load_re[i] += drive_matrix[drive_base + i * SIDES + side] * source_re[side];
          load_im[i] += drive_matrix[drive_base + i * SIDES + side] * source_im[side];
        end
      end
      tone_re = $cos(omega * t);
      tone_im = $sin(omega * t);
      turn_re = $cos(omega * h);
      turn_im = $sin(omega * h);
      if_cos = $cos(omega_if * t);
      if_sin = $sin(omega_if * t);
      if_turn_cos = $cos(omega_if * h);
      if_turn_sin = $sin(omega_if * h);
      if (integrate) begin
        sample(if_cos, if_sin, tone_re, tone_im);
        accumulate(h / 2.0);
      end

      for (int n = 0; n < substeps[s]; n++) begin
        later_re = tone_re * turn_re - tone_im * turn_im;
        later_im = tone_re * turn_im + tone_im * turn_re;
        mean_re = (tone_re + later_re) / 2.0;
        mean_im = (tone_im + later_im) / 2.0;

        // written out because the simulator runs an inner loop about five times slower
        for (int i = 0; i < NODES; i++) begin
          row = base + i * NODES;
          next_re[i] = step_matrix[row] * x_re[0] + step_matrix[row+1] * x_re[1] + step_matrix[row+2] * x_re[2] + step_matrix[row+3] * x_re[3]
                     + step_matrix[row+4] * x_re[4] + step_matrix[row+5] * x_re[5] + step_matrix[row+6] * x_re[6] + step_matrix[row+7] * x_re[7]
                     + step_matrix[row+8] * x_re[8] + step_matrix[row+9] * x_re[9] + step_matrix[row+10] * x_re[10] + step_matrix[row+11] * x_re[11]
                     + step_matrix[row+12] * x_re[12] + step_matrix[row+13] * x_re[13] + step_matrix[row+14] * x_re[14] + step_matrix[row+15] * x_re[15]
                     + load_re[i] * mean_re - load_im[i] * mean_im;
          next_im[i] = step_matrix[row] * x_im[0] + step_matrix[row+1] * x_im[1] + step_matrix[row+2] * x_im[2] + step_matrix[row+3] * x_im[3]
                     + step_matrix[row+4] * x_im[4] + step_matrix[row+5] * x_im[5] + step_matrix[row+6] * x_im[6] + step_matrix[row+7] * x_im[7]
                     + step_matrix[row+8] * x_im[8] + step_matrix[row+9] * x_im[9] + step_matrix[row+10] * x_im[10] + step_matrix[row+11] * x_im[11]
                     + step_matrix[row+12] * x_im[12] + step_matrix[row+13] * x_im[13] + step_matrix[row+14] * x_im[14] + step_matrix[row+15] * x_im[15]
                     + load_re[i] * mean_im + load_im[i] * mean_re;
        end
        for (int i = 0; i < NODES; i++) begin
          x_re[i] = next_re[i];
          x_im[i] = next_im[i];
        end
        tone_re = later_re;
        tone_im = later_im;

        // trapezoidal weights, half at either end of the segment
        if (integrate) begin
          rotated = if_cos * if_turn_cos - if_sin * if_turn_sin;
          if_sin = if_sin * if_turn_cos + if_cos * if_turn_sin;
          if_cos = rotated;
          sample(if_cos, if_sin, tone_re, tone_im);
          accumulate(n == substeps[s] - 1 ? h / 2.0 : h);
        end
      end
    end
  endtask

  // steady state x0 = (e^(j w T) - M)^-1 x(T) from rest, complex gaussian elimination
  task automatic steady_start(input real frequency);
    real twist_re = $cos(2.0 * PI * frequency * period);
    real twist_im = $sin(2.0 * PI * frequency * period);
    real size, best_size, pivot_re, pivot_im, factor_re, factor_im, swap, sum_re, sum_im;
    int best;
    for (int i = 0; i < NODES; i++) begin
      for (int j = 0; j < NODES; j++) begin
        system_re[i * NODES + j] = (i == j ? twist_re : 0.0) - monodromy[i * NODES + j];
        system_im[i * NODES + j] = (i == j ? twist_im : 0.0);
      end
      start_re[i] = x_re[i];
      start_im[i] = x_im[i];
    end

    for (int column = 0; column < NODES; column++) begin
      best = column;
      best_size = 0;
      for (int i = column; i < NODES; i++) begin
        size = $hypot(system_re[i * NODES + column], system_im[i * NODES + column]);
        if (size > best_size) begin
          best = i;
          best_size = size;
        end
      end
      if (!(best_size > 0))
        $fatal(1, "switch_network: the steady-state system at %g Hz is singular", frequency);
      if (best != column) begin
        for (int j = 0; j < NODES; j++) begin
          swap = system_re[column * NODES + j];
          system_re[column * NODES + j] = system_re[best * NODES + j];
          system_re[best * NODES + j] = swap;
          swap = system_im[column * NODES + j];
          system_im[column * NODES + j] = system_im[best * NODES + j];
          system_im[best * NODES + j] = swap;
        end
        swap = start_re[column];
        start_re[column] = start_re[best];
        start_re[best] = swap;
        swap = start_im[column];
        start_im[column] = start_im[best];
        start_im[best] = swap;
      end
      pivot_re = system_re[column * NODES + column];
      pivot_im = system_im[column * NODES + column];
      for (int i = column + 1; i < NODES; i++) begin
        // factor = a[i][column] / pivot
        size = pivot_re * pivot_re + pivot_im * pivot_im;
        factor_re = (system_re[i * NODES + column] * pivot_re + system_im[i * NODES + column] * pivot_im) / size;
        factor_im = (system_im[i * NODES + column] * pivot_re - system_re[i * NODES + column] * pivot_im) / size;
        for (int j = column; j < NODES; j++) begin
          system_re[i * NODES + j] -= factor_re * system_re[column * NODES + j] - factor_im * system_im[column * NODES + j];
          system_im[i * NODES + j] -= factor_re * system_im[column * NODES + j] + factor_im * system_re[column * NODES + j];
        end
        start_re[i] -= factor_re * start_re[column] - factor_im * start_im[column];
        start_im[i] -= factor_re * start_im[column] + factor_im * start_re[column];
      end
    end

    for (int i = NODES - 1; i >= 0; i--) begin
      sum_re = start_re[i];
      sum_im = start_im[i];
      for (int j = i + 1; j < NODES; j++) begin
        sum_re -= system_re[i * NODES + j] * x_re[j] - system_im[i * NODES + j] * x_im[j];
        sum_im -= system_re[i * NODES + j] * x_im[j] + system_im[i * NODES + j] * x_re[j];
      end
      size = system_re[i * NODES + i] * system_re[i * NODES + i] + system_im[i * NODES + i] * system_im[i * NODES + i];
      x_re[i] = (sum_re * system_re[i * NODES + i] + sum_im * system_im[i * NODES + i]) / size;
      x_im[i] = (sum_im * system_re[i * NODES + i] - sum_re * system_im[i * NODES + i]) / size;
    end
  endtask

  // response to a tone at frequency, from source_re and source_im
  task automatic tone_response(input real frequency);
    real twist_re = $cos(2.0 * PI * frequency * period);
    real twist_im = $sin(2.0 * PI * frequency * period);
    real error, scale;
    for (int i = 0; i < NODES; i++) begin
      x_re[i] = 0;
      x_im[i] = 0;
    end
    run_period(frequency, 0);
    steady_start(frequency);
    for (int i = 0; i < NODES; i++) begin
      start_re[i] = x_re[i];
      start_im[i] = x_im[i];
    end
    for (int p = 0; p < PATHS; p++) begin
      if_sum_re[p] = 0;
      if_sum_im[p] = 0;
      common_sum_re[p] = 0;
      common_sum_im[p] = 0;
    end
    run_period(frequency, 1);

    // the period must close on the start turned by the tone
    error = 0;
    scale = 0;
    for (int i = 0; i < NODES; i++) begin
      error += $hypot(x_re[i] - (twist_re * start_re[i] - twist_im * start_im[i]),
                      x_im[i] - (twist_re * start_im[i] + twist_im * start_re[i]));
      scale += $hypot(start_re[i], start_im[i]);
    end
    if (!(error <= 1e-9 * scale + 1e-300))
      $fatal(1, "switch_network: the steady state at %g Hz does not close (error %g of %g)", frequency, error, scale);

    for (int p = 0; p < PATHS; p++) begin
      if_re[p] = if_sum_re[p] / period;
      if_im[p] = if_sum_im[p] / period;
      common_re[p] = common_sum_re[p] / period;
      common_im[p] = common_sum_im[p] / period;
    end
  endtask
endmodule

module receiver_model;
  localparam int PATHS = 5, PHASES = 10, SIDES = 6, NODES = 16, TONES = 4, GR_CODES = 32, CS_CODES = 16;
  localparam real PI = 3.14159265358979323846;

  parameter_file parameters();
  switch_network network();

  int tone_of [0:TONES-1];
  string side_name [0:SIDES-1];
  string node_name [0:NODES-1];
  real f_lo, f_if;
  int gr_nominal, cs_nominal;
  real if_magnitude [0:TONES*PATHS-1];
  real worst_gain;
  real if_transfer_re [0:TONES*PATHS*SIDES-1], if_transfer_im [0:TONES*PATHS*SIDES-1];
  real common_transfer_re [0:TONES*PATHS*SIDES-1], common_transfer_im [0:TONES*PATHS*SIDES-1];
  real admittance_re [0:TONES*SIDES*SIDES-1], admittance_im [0:TONES*SIDES*SIDES-1];
  real if_re [0:PATHS-1], if_im [0:PATHS-1], common_amplitude [0:PATHS-1];

  // the simulator has no wall clock, so the run time comes from the kernel's uptime
  function automatic real uptime();
    int file = $fopen("/proc/uptime", "r");
    real seconds;
    if (file == 0 || $fscanf(file, "%f", seconds) != 1)
      $fatal(1, "receiver_model: /proc/uptime cannot be read for the run time");
    $fclose(file);
    return seconds;
  endfunction

  function automatic real db(input string name, input real ratio);
    if (!(ratio > 0))
      $fatal(1, "receiver_model: %s is %g and has no decibel value", name, ratio);
    return 20.0 * $log10(ratio);
  endfunction

  task automatic print(input string name, input real value);
    if (value != value || value - value != 0.0)
      $fatal(1, "receiver_model: %s is not finite", name);
    $display("%s = %.9g", name, value);
  endtask

  function automatic int code_argument(input string name, input int highest);
    string word;
    int value = 0;
    if (!$value$plusargs({name, "=%s"}, word))
      return -1;
    if (word.len() == 0)
      $fatal(1, "receiver_model: +%s= has no code", name);
    for (int i = 0; i < word.len(); i++) begin
      if (word[i] < "0" || word[i] > "9")
        $fatal(1, "receiver_model: +%s=%s is not a code from 0 to %0d", name, word, highest);
      value = value * 10 + (word[i] - "0");
      if (value > highest)
        $fatal(1, "receiver_model: +%s=%s is not a code from 0 to %0d", name, word, highest);
    end
    return value;
  endfunction

  function automatic real step_argument();
    string word;
    if (!$value$plusargs("step=%s", word))
      return 5e-12;
    if (!parameters.is_number(word) || !(word.atoreal() > 0))
      $fatal(1, "receiver_model: +step=%s is not a positive time in seconds", word);
    return word.atoreal();
  endfunction

  // responses to one ampere into each branch side in turn, the network being linear in its six sources
  // Each tone gets its own step matrices from the sides' admittance at that tone. The LNA couples b_n to a_n
  // and c_n with a pole of its own (about 130 fF at f_lo and 47 fF at 7 f_lo at tt), so one fit over the tones
  // cannot hold.
  task automatic measure_transfers();
    int entry;
    real omega;
    for (int n = 0; n < TONES; n++) begin
      omega = 2.0 * PI * (tone_of[n] * f_lo + f_if);
      for (int row = 0; row < SIDES; row++)
        for (int column = 0; column < SIDES; column++) begin
          entry = (n * SIDES + row) * SIDES + column;
          admittance_re[entry] = parameters.get($sformatf("y_%s_%s_h%0d_re", side_name[row], side_name[column], tone_of[n]));
          admittance_im[entry] = parameters.get($sformatf("y_%s_%s_h%0d_im", side_name[row], side_name[column], tone_of[n]));
          network.set_side(row, column, admittance_re[entry] - (row == column ? network.bench_load(row) : 0.0),
                           admittance_im[entry] / omega);
        end
      network.prepare();
      for (int s = 0; s < SIDES; s++) begin
        for (int other = 0; other < SIDES; other++)
          network.set_source(other, other == s ? 1.0 : 0.0, 0.0);
        network.tone_response(tone_of[n] * f_lo + f_if);
        for (int p = 0; p < PATHS; p++) begin
          entry = (n * PATHS + p) * SIDES + s;
          if_transfer_re[entry] = network.if_re[p];
          if_transfer_im[entry] = network.if_im[p];
          common_transfer_re[entry] = network.common_re[p];
          common_transfer_im[entry] = network.common_im[p];
        end
      end
    end
  endtask

  // loaded branch voltages at the codes, branch b scaled by its gr column, then the currents that give them
  task automatic respond(input int tone, input int gr, input int cs);
    real loaded_re, loaded_im, ratio_re, ratio_im, nominal_re, nominal_im, scaled_re, scaled_im, size;
    real voltage_re [0:SIDES-1];
    real voltage_im [0:SIDES-1];
    real source_re [0:SIDES-1];
    real source_im [0:SIDES-1];
    real common_sum_re, common_sum_im;
    string side;
    int n, entry;
    n = (tone - 1) / 2;
    for (int s = 0; s < SIDES; s++) begin
      side = side_name[s];
      loaded_re = parameters.get($sformatf("v_%s_h%0d_cs%0d_re", side, tone, cs));
      loaded_im = parameters.get($sformatf("v_%s_h%0d_cs%0d_im", side, tone, cs));
      if (side[0] == "b") begin
        ratio_re = parameters.get($sformatf("v_%s_h%0d_gr%0d_re", side, tone, gr));
        ratio_im = parameters.get($sformatf("v_%s_h%0d_gr%0d_im", side, tone, gr));
        nominal_re = parameters.get($sformatf("v_%s_h%0d_gr%0d_re", side, tone, gr_nominal));
        nominal_im = parameters.get($sformatf("v_%s_h%0d_gr%0d_im", side, tone, gr_nominal));
        size = nominal_re * nominal_re + nominal_im * nominal_im;
        if (!(size > 0))
          $fatal(1, "%s: v_%s_h%0d_gr%0d is zero, so the gr column has no reference", parameters.source, side, tone,
                 gr_nominal);
        scaled_re = (ratio_re * nominal_re + ratio_im * nominal_im) / size;
        scaled_im = (ratio_im * nominal_re - ratio_re * nominal_im) / size;
        ratio_re = loaded_re * scaled_re - loaded_im * scaled_im;
        loaded_im = loaded_re * scaled_im + loaded_im * scaled_re;
        loaded_re = ratio_re;
      end
      voltage_re[s] = loaded_re;
      voltage_im[s] = loaded_im;
    end
    for (int row = 0; row < SIDES; row++) begin
      source_re[row] = 0;
      source_im[row] = 0;
      for (int column = 0; column < SIDES; column++) begin
        entry = (n * SIDES + row) * SIDES + column;
        source_re[row] += admittance_re[entry] * voltage_re[column] - admittance_im[entry] * voltage_im[column];
        source_im[row] += admittance_re[entry] * voltage_im[column] + admittance_im[entry] * voltage_re[column];
      end
    end

    for (int p = 0; p < PATHS; p++) begin
      if_re[p] = 0;
      if_im[p] = 0;
      common_sum_re = 0;
      common_sum_im = 0;
      for (int s = 0; s < SIDES; s++) begin
        entry = (n * PATHS + p) * SIDES + s;
        if_re[p] += if_transfer_re[entry] * source_re[s] - if_transfer_im[entry] * source_im[s];
        if_im[p] += if_transfer_re[entry] * source_im[s] + if_transfer_im[entry] * source_re[s];
        common_sum_re += common_transfer_re[entry] * source_re[s] - common_transfer_im[entry] * source_im[s];
        common_sum_im += common_transfer_re[entry] * source_im[s] + common_transfer_im[entry] * source_re[s];
      end
      common_amplitude[p] = $hypot(common_sum_re, common_sum_im);
    end
  endtask

  function automatic real largest_if();
    real most = 0;
    for (int p = 0; p < PATHS; p++)
      if ($hypot(if_re[p], if_im[p]) > most)
        most = $hypot(if_re[p], if_im[p]);
    return most;
  endfunction

  function automatic real largest_common_mode();
    real most = 0;
    for (int p = 0; p < PATHS; p++)
      if (common_amplitude[p] > most)
        most = common_amplitude[p];
    return most;
  endfunction

  // least residue over codes first to last of one word, the other word held at its code
  task automatic search(input bit gain_ratio, input int first, input int last, input int held, output int pick);
    real residue, least;
    for (int code = first; code <= last; code++) begin
      if (gain_ratio) begin
        respond(3, code, held);
        residue = largest_if();
        print($sformatf("gr_residue_%0d", code), db("the gr residue", residue));
      end
      else begin
        respond(1, held, code);
        residue = largest_common_mode();
        print($sformatf("cs_cm_%0d", code), db("the cs common mode", residue));
      end
      if (code == first || residue < least) begin
        least = residue;
        pick = code;
      end
    end
  endtask

  // conversion gain and rejection of every path at one pair of codes, and of the worst path
  task automatic figures(input string label, input int gr, input int cs);
    real figure [0:TONES*PATHS-1];
    real worst;
    for (int n = 0; n < TONES; n++) begin
      respond(tone_of[n], gr, cs);
      for (int p = 0; p < PATHS; p++)
        if_magnitude[n * PATHS + p] = $hypot(if_re[p], if_im[p]);
    end
    for (int p = 0; p < PATHS; p++) begin
      figure[p] = db("the IF amplitude", if_magnitude[p] / 0.5);
      for (int n = 1; n < TONES; n++)
        figure[n * PATHS + p] = db($sformatf("the IF amplitude over the residue at tone %0d", tone_of[n]),
                                   if_magnitude[p] / if_magnitude[n * PATHS + p]);
    end

    for (int n = 0; n < TONES; n++) begin
      worst = figure[n * PATHS];
      for (int p = 1; p < PATHS; p++)
        if (figure[n * PATHS + p] < worst)
          worst = figure[n * PATHS + p];
      if (n == 0) begin
        print($sformatf("cg_%s_db", label), worst);
        worst_gain = worst;
      end
      else
        print($sformatf("hrr%0d_%s_db", tone_of[n], label), worst);
    end
    for (int p = 0; p < PATHS; p++) begin
      print($sformatf("cg_path%0d_%s_db", p, label), figure[p]);
      for (int n = 1; n < TONES; n++)
        print($sformatf("hrr%0d_path%0d_%s_db", tone_of[n], p, label), figure[n * PATHS + p]);
    end
  endtask

  // switch array from the connections bench
  task automatic load_network();
    string plate_side;
    network.set_network(parameters.get("r_conn"), parameters.get("r_pair"), f_lo, f_if, step_argument());
    for (int k = 0; k < PHASES; k++) begin
      network.set_edges(k, parameters.get($sformatf("rise%0d", k)), parameters.get($sformatf("fall%0d", k)));
      network.set_zero_slot(k, parameters.get($sformatf("r_zero_%0d", k)));
      for (int plate = 0; plate < 2 * PATHS; plate++)
        if (network.weight_index(k, plate / 2) % 5 != 0) begin
          plate_side = plate % 2 ? "n" : "p";
          network.set_connection(k, plate, parameters.get($sformatf("r_conn_%0d_%0d%s", k, plate / 2, plate_side)));
        end
    end

    // The front-end bench loads the branch sides with switches but no wiring, so the sides' wiring enters here.
    // Phase lines, vss and the switches' inner nets carry no signal at the tone, so wiring to them is to ground.
    for (int plate = 0; plate < 2 * PATHS; plate++)
      network.add_capacitance(plate, plate, parameters.get("c_path") + parameters.get("c_pin"));
    for (int i = 0; i < NODES; i++) begin
      network.add_capacitance(i, i, parameters.get({"c_wire_", node_name[i], "_vss"}));
      for (int j = i + 1; j < NODES; j++)
        network.add_capacitance(i, j, parameters.get({"c_wire_", node_name[i], "_", node_name[j]}));
    end
  endtask

  initial begin
    string path;
    real started;
    int gr_given, cs_given, gr_code, cs_code;

    started = uptime();
    tone_of = '{1, 3, 5, 7};
    side_name = '{"ap", "an", "bp", "bn", "cp", "cn"};
    node_name = '{"if_p0", "if_n0", "if_p1", "if_n1", "if_p2", "if_n2", "if_p3", "if_n3", "if_p4", "if_n4",
                  "a_p", "a_n", "b_p", "b_n", "c_p", "c_n"};
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "receiver_model: give the block parameter file as +params=PATH");
    gr_given = code_argument("gr", GR_CODES - 1);
    cs_given = code_argument("cs", CS_CODES - 1);

    // circuit from the block parameters
    parameters.load(path);
    f_lo = parameters.get("f_lo");
    f_if = parameters.get("f_if");
    gr_nominal = parameters.get_code("gr_nominal", GR_CODES - 1);
    cs_nominal = parameters.get_code("cs_nominal", CS_CODES - 1);
    load_network();
    measure_transfers();

    // gain ratio by the IF residue of a tone at 3 f_lo + f_if, then the cs word by the common mode at f_lo + f_if
    if (gr_given >= 0)
      search(1, gr_given, gr_given, cs_given >= 0 ? cs_given : cs_nominal, gr_code);
    else
      search(1, 0, GR_CODES - 1, cs_given >= 0 ? cs_given : cs_nominal, gr_code);
    if (cs_given >= 0)
      search(0, cs_given, cs_given, gr_code, cs_code);
    else
      search(0, 0, CS_CODES - 1, gr_code, cs_code);

    $display("gr_code = %0d", gr_code);
    $display("cs_code = %0d", cs_code);
    $display("gr_end = %0d", gr_code == 0 || gr_code == GR_CODES - 1);
    $display("cs_end = %0d", cs_code == 0 || cs_code == CS_CODES - 1);

    figures("untrimmed", gr_nominal, cs_nominal);
    figures("trimmed", gr_code, cs_code);
    print("cg_db", worst_gain);

    // IF phasors at the codes in use
    respond(1, gr_code, cs_code);
    for (int p = 0; p < PATHS; p++) begin
      print($sformatf("if_path%0d_re", p), if_re[p]);
      print($sformatf("if_path%0d_im", p), if_im[p]);
    end
    print("search_seconds", uptime() - started);
    $finish(0);
  end
endmodule

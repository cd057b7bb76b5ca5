module parameter_file;
  localparam int MOST = 2048, SLOTS = 4096;

  string names [0:MOST-1];
  real values [0:MOST-1];
  int given_at [0:MOST-1];
  int entry_at [0:SLOTS-1];
  int count;
  string source;

  function automatic int hash(input string name);
    int code = 7;
    for (int i = 0; i < name.len(); i++)
      code = (code * 31 + name[i]) % SLOTS;
    return code;
  endfunction

  // open addressing, so the slot after a hash clash holds the name
  function automatic int place(input string name);
    int slot = hash(name);
    while (entry_at[slot] >= 0 && names[entry_at[slot]] != name)
      slot = (slot + 1) % SLOTS;
    return slot;
  endfunction

  function automatic int index(input string name);
    return entry_at[place(name)];
  endfunction

  task automatic add_name(input string name);
    int slot = place(name);
    if (entry_at[slot] >= 0)
      $fatal(1, "parameter_file: %s is expected twice", name);
    names[count] = name;
    given_at[count] = 0;
    entry_at[slot] = count;
    count++;
  endtask

  task automatic add_all_names();
    string branches = "abc";
    string sides = "pn";
    string side_names [0:5] = '{"ap", "an", "bp", "bn", "cp", "cn"};
    int tones [0:3] = '{1, 3, 5, 7};
    string nodes [0:15] = '{"if_p0", "if_n0", "if_p1", "if_n1", "if_p2", "if_n2", "if_p3", "if_n3", "if_p4", "if_n4",
                            "a_p", "a_n", "b_p", "b_n", "c_p", "c_n"};
    count = 0;
    for (int i = 0; i < SLOTS; i++)
      entry_at[i] = -1;

    add_name("r_conn");
    add_name("c_path");
    add_name("c_pin");
    add_name("r_pair");
    add_name("f_lo");
    add_name("f_if");
    add_name("gr_nominal");
    add_name("cs_nominal");
    for (int k = 0; k < 10; k++) begin
      add_name($sformatf("rise%0d", k));
      add_name($sformatf("fall%0d", k));
    end
    // admittance among the six branch sides at each tone, with the front-end bench's loads on
    for (int n = 0; n < 4; n++)
      for (int row = 0; row < 6; row++)
        for (int column = 0; column < 6; column++) begin
          add_name($sformatf("y_%s_%s_h%0d_re", side_names[row], side_names[column], tones[n]));
          add_name($sformatf("y_%s_%s_h%0d_im", side_names[row], side_names[column], tones[n]));
        end

    // one resistance a connection and a zero slot, the zero slot's path having no connection in that phase
    for (int k = 0; k < 10; k++) begin
      add_name($sformatf("r_zero_%0d", k));
      for (int p = 0; p < 5; p++)
        if ((k - 2 * p + 10) % 10 % 5 != 0)
          for (int s = 0; s < 2; s++)
            add_name($sformatf("r_conn_%0d_%0d%s", k, p, sides.substr(s, s)));
    end

    // wiring of the sixteen nodes, to ground and between each pair
    for (int i = 0; i < 16; i++) begin
      add_name({"c_wire_", nodes[i], "_vss"});
      for (int j = i + 1; j < 16; j++)
        add_name({"c_wire_", nodes[i], "_", nodes[j]});
    end

    // branch voltages against the cs word
    for (int x = 0; x < 3; x++)
      for (int s = 0; s < 2; s++)
        for (int n = 0; n < 4; n++)
          for (int code = 0; code < 16; code++) begin
            add_name($sformatf("v_%s%s_h%0d_cs%0d_re", branches.substr(x, x), sides.substr(s, s), tones[n], code));
            add_name($sformatf("v_%s%s_h%0d_cs%0d_im", branches.substr(x, x), sides.substr(s, s), tones[n], code));
          end

    // branch b against the gr word
    for (int s = 0; s < 2; s++)
      for (int n = 0; n < 4; n++)
        for (int code = 0; code < 32; code++) begin
          add_name($sformatf("v_b%s_h%0d_gr%0d_re", sides.substr(s, s), tones[n], code));
          add_name($sformatf("v_b%s_h%0d_gr%0d_im", sides.substr(s, s), tones[n], code));
        end
  endtask

  function automatic int after_sign(input string word, input int i);
    return (i < word.len() && (word[i] == "+" || word[i] == "-")) ? i + 1 : i;
  endfunction

  function automatic int after_digits(input string word, input int i);
    while (i < word.len() && word[i] >= "0" && word[i] <= "9")
      i++;
    return i;
  endfunction

  // sign, digits with an optional point, optional exponent, and nothing else
  function automatic bit is_number(input string word);
    int start = after_sign(word, 0);
    int i = after_digits(word, start);
    int digits = i - start;
    if (i < word.len() && word[i] == ".") begin
      start = i + 1;
      i = after_digits(word, start);
      digits += i - start;
    end
    if (digits == 0)
      return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      start = after_sign(word, i + 1);
      i = after_digits(word, start);
      if (i == start)
        return 0;
    end
    return i == word.len();
  endfunction

  task automatic load(input string path);
    int file;
    int line_number = 0;
    int words;
    int missing = 0;
    int entry;
    string line, name, word, extra, first_missing;
    real value;

    add_all_names();
    source = path;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open the parameter file", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      name = "";
      word = "";
      extra = "";
      words = $sscanf(line, "%s %s %s", name, word, extra);
      if (words <= 0 || name.len() == 0 || name[0] == "#")
        continue;
      if (words == 1)
        $fatal(1, "%s:%0d: %s has no value", path, line_number, name);
      if (words != 2)
        $fatal(1, "%s:%0d: more than a name and a value", path, line_number);
      entry = index(name);
      if (entry < 0)
        $fatal(1, "%s:%0d: unknown entry %s", path, line_number, name);
      if (given_at[entry] != 0)
        $fatal(1, "%s:%0d: %s repeated, first given at line %0d", path, line_number, name, given_at[entry]);
      if (!is_number(word))
        $fatal(1, "%s:%0d: %s has the non-numeric value %s", path, line_number, name, word);
      value = word.atoreal();
      if (value != value || value - value != 0.0)
        $fatal(1, "%s:%0d: %s is not finite (%s)", path, line_number, name, word);
      values[entry] = value;
      given_at[entry] = line_number;
    end
    $fclose(file);

    for (int i = 0; i < count; i++)
      if (given_at[i] == 0) begin
        if (missing == 0)
          first_missing = names[i];
        missing++;
      end
    if (missing > 0)
      $fatal(1, "%s: %0d entries missing, the first is %s", path, missing, first_missing);
  endtask

  function automatic real get(input string name);
    int entry = index(name);
    if (entry < 0 || given_at[entry] == 0)
      $fatal(1, "parameter_file: %s is not a loaded entry", name);
    return values[entry];
  endfunction

  function automatic int get_code(input string name, input int highest);
    real value = get(name);
    if (value != $floor(value) || value < 0 || value > highest)
      $fatal(1, "%s:%0d: %s is %g, not a code from 0 to %0d", source, given_at[index(name)], name, value, highest);
    return int'(value);
  endfunction
endmodule

// Reader of the figure files that parameterise the channel model.
package figures;

  // Lines of the form "name = value" are figures and every other line is ignored, so block-run
  // logs can simply be concatenated.
  string names[$];
  real   values[$];

  // MODEL FIGURES
  // Path figures are given at codes 31 and 1. The injection pair, the lag pair and the
  // monitor's four edges are optional, but each set is given whole or not at all.
  string PATH_FIGURES[15] = '{
    "tap_n", "elec_n", "tap_p", "elec_p", "offset_n", "offset_p", "cap",
    "edge_tap_n_on", "edge_elec_n_on", "edge_tap_n_off", "edge_elec_n_off",
    "edge_tap_p_on", "edge_elec_p_on", "edge_tap_p_off", "edge_elec_p_off"
  };
  string INJECTION_FIGURES[2] = '{"injection_31", "injection_1"};
  string LAG_FIGURES[2] = '{"lag_31", "lag_1"};
  string MONITOR_FIGURES[4] = '{
    "above_on_mv", "above_off_mv", "below_on_mv", "below_off_mv"
  };

  // TEXT
  function automatic bit is_space(input byte character);
    // Icarus reads "\r" as a plain r, so every character is given by its code
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trimmed(input string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string lowered(input string text);
    string result = text;
    for (int i = 0; i < result.len(); i++)
      if (result[i] >= "A" && result[i] <= "Z") result[i] = result[i] + 8'd32;
    return result;
  endfunction

  // Position of " = " in a figure line, or -1 for any other line
  function automatic int figure_split(input string line);
    int i = 0;
    if (line.len() == 0 || line[0] < "a" || line[0] > "z") return -1;
    while (i < line.len() && ((line[i] >= "a" && line[i] <= "z") || is_digit(line[i])
                              || line[i] == "_"))
      i++;
    if (i + 3 >= line.len() || line.substr(i, i + 2) != " = ") return -1;
    for (int j = i + 3; j < line.len(); j++)
      if (is_space(line[j])) return -1;
    return i;
  endfunction

  // Decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_not_finite_word(input string text);
    string word = lowered(text);
    if (word.len() > 0 && (word[0] == "+" || word[0] == "-")) word = word.substr(1, word.len() - 1);
    return word == "nan" || word == "inf" || word == "infinity";
  endfunction

  // LOOK-UP
  function automatic int figure_index(input string name);
    foreach (names[i])
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit given(input string name);
    return figure_index(name) >= 0;
  endfunction

  function automatic real figure(input string name);
    int index = figure_index(name);
    if (index < 0) $fatal(1, "figures: missing %s", name);
    return values[index];
  endfunction

  function automatic real positive_figure(input string name);
    real value = figure(name);
    if (value <= 0.0) $fatal(1, "figures: %s is not positive: %g", name, value);
    return value;
  endfunction

  // READING
  task automatic read(input string path);
    int    file;
    string line, name, text;
    int    split;
    real   value;
    names.delete();
    values.delete();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "figures: cannot open %s", path);
    while ($fgets(line, file)) begin
      line = trimmed(line);
      split = figure_split(line);
      if (split < 0) continue;
      name = line.substr(0, split - 1);
      text = line.substr(split + 3, line.len() - 1);
      if (is_not_finite_word(text)) $fatal(1, "figures: %s is not finite: %s", name, text);
      if (!is_number(text)) $fatal(1, "figures: %s is not a number: %s", name, text);
      void'($sscanf(text, "%g", value));
      if (value != value || value > 1.0e308 || value < -1.0e308)
        $fatal(1, "figures: %s is not finite: %s", name, text);
      if (given(name)) $fatal(1, "figures: %s is given twice", name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  // PRESENCE
  // Every figure the model needs, named together in one message
  task automatic check_presence();
    string missing = "";
    string needed[$];
    for (int pass = 0; pass < 2; pass++) begin
      string level = pass == 0 ? "31" : "1";
      foreach (PATH_FIGURES[i]) needed.push_back({PATH_FIGURES[i], "_", level});
    end
    needed.push_back("comparator_offset");
    needed.push_back("comparator_delay");
    foreach (INJECTION_FIGURES[i])
      if (given(INJECTION_FIGURES[i])) begin
        foreach (INJECTION_FIGURES[j]) needed.push_back(INJECTION_FIGURES[j]);
        break;
      end
    foreach (LAG_FIGURES[i])
      if (given(LAG_FIGURES[i])) begin
        foreach (LAG_FIGURES[j]) needed.push_back(LAG_FIGURES[j]);
        break;
      end
    foreach (MONITOR_FIGURES[i])
      if (given(MONITOR_FIGURES[i])) begin
        foreach (MONITOR_FIGURES[j]) needed.push_back(MONITOR_FIGURES[j]);
        break;
      end
    foreach (needed[i])
      if (!given(needed[i])) missing = {missing, missing == "" ? "" : ", ", needed[i]};
    if (missing != "") $fatal(1, "figures: missing %s", missing);
  endtask

endpackage

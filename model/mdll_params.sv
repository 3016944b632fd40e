// Model parameters from a "name = value" file (+params=FILE), and the assertion count
`timescale 1ps/1fs
package mdll_params;
  localparam int SIZE = 8192;

  string names [0:SIZE-1];
  real values [0:SIZE-1];
  int count = 0;
  int last = 0;
  int failures = 0;

  function automatic void load();
    string file, line, name;
    real value;
    int fd, fields;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", file);
    while (!$feof(fd)) begin
      line = "";
      fields = $fgets(line, fd);
      fields = $sscanf(line, "%s = %f", name, value);
      if (fields == 2) begin
        if (count == SIZE) $fatal(1, "model: %s holds over %0d parameters", file, SIZE);
        names[count] = name;
        values[count] = value;
        count++;
      end
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "model: %s holds no parameters", file);
  endfunction

  // Lookups mostly come in file order, so the search starts after the last hit.
  function automatic real get(input string name);
    int index;
    if (count == 0) load();
    for (int step = 0; step < count; step++) begin
      index = (last + step) % count;
      if (names[index] == name) begin
        last = index + 1;
        return values[index];
      end
    end
    $fatal(1, "model: parameter %s missing", name);
    return 0.0;
  endfunction

  function automatic bit has(input string name);
    if (count == 0) load();
    for (int index = 0; index < count; index++)
      if (names[index] == name) return 1;
    return 0;
  endfunction

  function automatic int get_int(input string name);
    return $rtoi(get(name) + 0.5);
  endfunction

  // callers pass the time, since $realtime inside a package upsets Icarus
  function automatic void fail(input real now, input string message);
    failures++;
    $display("assertion failed at %0.3f ns: %s", now / 1000.0, message);
  endfunction
endpackage

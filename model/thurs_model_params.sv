// ---------------------------------------------------------------
// thurs_model_params.sv   parameter file reader of the model
// ---------------------------------------------------------------
`timescale 1ns / 1fs

package thurs_model_params;

  localparam int BUCKETS = 4096;

  string names[$];
  real   values[$];
  int    next_in_bucket[$];
  int    bucket_head[BUCKETS];
  bit    loaded = 0;

  function automatic int bucket(string name);
    int hash = 0;
    for (int i = 0; i < name.len(); i++)
      hash = (hash * 31 + name[i]) % BUCKETS;
    return hash;
  endfunction

  // ---------------------------------------------------------------
  // Loading the +params file
  // ---------------------------------------------------------------
  function automatic void load();
    string file_name, line, name, extra;
    real   value;
    int    file, line_number, fields;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "model: no +params=FILE given");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", file_name);

    foreach (bucket_head[b])
      bucket_head[b] = -1;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "model: %s line %0d is not `name value`: %s", file_name, line_number, line);

      // Newest first in a bucket, so a repeated name overrides the earlier line
      names.push_back(name);
      values.push_back(value);
      next_in_bucket.push_back(bucket_head[bucket(name)]);
      bucket_head[bucket(name)] = names.size() - 1;
    end
    $fclose(file);
    loaded = 1;
  endfunction

  // ---------------------------------------------------------------
  // Look-up
  // ---------------------------------------------------------------
  function automatic real param_real(string name);
    if (!loaded)
      load();
    for (int i = bucket_head[bucket(name)]; i >= 0; i = next_in_bucket[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "model: parameter %s is missing", name);
    return 0.0;
  endfunction

  function automatic int param_int(string name);
    real value;
    value = param_real(name);
    if (value != $floor(value))
      $fatal(1, "model: parameter %s must be an integer, not %g", name, value);
    return $rtoi(value);
  endfunction

endpackage

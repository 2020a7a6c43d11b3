// PARAMETER FILE
// Every model reads the file named by +params=FILE at time 0. A missing file,
// a missing key or a line that does not parse stops the run. Lines are read
// into a vector, since $fgets into a string stops at the string's length.

function automatic string params_path();
  string path;
  if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
  return path;
endfunction

function automatic string params_strip(input string text);
  int i;
  for (i = 0; i < text.len(); i++) begin
    if (text[i] == 8'd35 || text[i] == 8'd10 || text[i] == 8'd13) return text.substr(0, i - 1);  // # LF CR
  end
  return text;
endfunction

function automatic bit params_blank(input string text);
  int i;
  for (i = 0; i < text.len(); i++) begin
    if (text[i] != 8'd32 && text[i] != 8'd9) return 1'b0;  // space, tab
  end
  return 1'b1;
endfunction

// Checks the whole file and returns the one value of a scalar key.
function automatic real params_scalar(input string key);
  int fd, fields, found;
  reg [8*512-1:0] buffer;
  string text, word, extra;
  real value, result;
  fd = $fopen(params_path(), "r");
  if (fd == 0) $fatal(1, "model: cannot open parameter file %s", params_path());
  found = 0;
  result = 0.0;
  while ($fgets(buffer, fd) != 0) begin
    text = params_strip(buffer);
    if (params_blank(text)) continue;
    fields = $sscanf(text, "%s %f", word, value);
    if (fields != 2) $fatal(1, "model: unparsed line '%s'", text);
    if (word == key) begin
      fields = $sscanf(text, "%s %f %s", word, value, extra);
      if (fields != 2) $fatal(1, "model: key %s takes one value: '%s'", key, text);
      found = found + 1;
      result = value;
    end
  end
  $fclose(fd);
  if (found == 0) $fatal(1, "model: key %s missing from %s", key, params_path());
  if (found > 1)  $fatal(1, "model: key %s given %0d times", key, found);
  return result;
endfunction

function automatic int params_open();
  int fd;
  fd = $fopen(params_path(), "r");
  if (fd == 0) $fatal(1, "model: cannot open parameter file %s", params_path());
  return fd;
endfunction

// Reads the next record of a table key; found is 0 at the end of the file.
// Every other line is still checked for a key and a number.
task automatic params_record(input int fd, input string key, output bit found, output int index,
                             output real first, output real second);
  int fields;
  reg [8*512-1:0] buffer;
  string text, word, extra;
  real value;
  found = 1'b0;
  while (!found && $fgets(buffer, fd) != 0) begin
    text = params_strip(buffer);
    if (params_blank(text)) continue;
    fields = $sscanf(text, "%s %f", word, value);
    if (fields != 2) $fatal(1, "model: unparsed line '%s'", text);
    if (word == key) begin
      fields = $sscanf(text, "%s %d %f %f %s", word, index, first, second, extra);
      if (fields != 4) $fatal(1, "model: %s takes an index and two values: '%s'", key, text);
      found = 1'b1;
    end
  end
endtask

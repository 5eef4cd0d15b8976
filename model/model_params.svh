// Parameter lookup by name in the file given as +model_params=FILE, included in each block

  // One "name value" pair a line; '#' starts a comment.  A name that is not in
  // the file keeps its typical value, and a file that can't be opened stops
  // the run, so a parameter set is never half read.
  function automatic real get(input string name, input real typical);
    string path, key, line;
    real value;
    int file, count;

    get = typical;
    if (!$value$plusargs("model_params=%s", path))
      return get;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model: can't open parameter file %s", path);
      $fatal(1);
    end

    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      count = $sscanf(line, "%s %f", key, value);
      if (count == 2 && key == name)
        get = value;
    end
    $fclose(file);
  endfunction

// Power-ups of the real-number model for each chip and condition, from files given as plusargs.
module sacra_model_run;

  localparam int CELLS = 256;
  localparam int DEVICES = 6;
  localparam int CONDITIONS = 128;                // enrollment sweeps 79

  sacra_model #(.CELLS(CELLS), .DEVICES(DEVICES)) model ();

  string devices_path, conditions_path, shifts_path, draws_path, out_path;
  string name [CONDITIONS];
  real   weight [CONDITIONS * DEVICES];
  real   offset [CONDITIONS];
  real   sigma_noise [CONDITIONS];
  int    conditions, chips, powerups, seed;
  int    in, out, got;

  // READING
  task automatic fail(input string message);
    $display("sacra_model_run: %s", message);
    $fatal(1);
  endtask

  task automatic read_devices();
    string device_name;
    int nmos_flag;
    real width, length;
    in = $fopen(devices_path, "r");
    if (in == 0) fail({"cannot open ", devices_path});
    for (int device = 0; device < DEVICES; device++) begin
      got = $fscanf(in, "%s %d %f %f\n", device_name, nmos_flag, width, length);
      if (got != 4 || width <= 0.0 || length <= 0.0) fail({"bad device line in ", devices_path});
      model.is_nmos[device] = nmos_flag;
      model.width[device] = width;
      model.length[device] = length;
    end
    $fclose(in);
  endtask

  task automatic read_conditions();
    string label;
    real a0, a1, a2, a3, a4, a5, b, sigma;
    in = $fopen(conditions_path, "r");
    if (in == 0) fail({"cannot open ", conditions_path});
    conditions = 0;
    while (!$feof(in)) begin
      got = $fscanf(in, "%s %f %f %f %f %f %f %f %f\n", label, a0, a1, a2, a3, a4, a5, b, sigma);
      if (got <= 0) break;
      if (got != 9 || sigma < 0.0) fail({"bad condition line in ", conditions_path});
      if (conditions == CONDITIONS) fail("too many conditions");
      name[conditions] = label;
      weight[conditions * DEVICES + 0] = a0;
      weight[conditions * DEVICES + 1] = a1;
      weight[conditions * DEVICES + 2] = a2;
      weight[conditions * DEVICES + 3] = a3;
      weight[conditions * DEVICES + 4] = a4;
      weight[conditions * DEVICES + 5] = a5;
      offset[conditions] = b;
      sigma_noise[conditions] = sigma;
      conditions++;
    end
    $fclose(in);
    if (conditions == 0) fail({"no conditions in ", conditions_path});
  endtask

  task automatic read_shifts();
    real value;
    in = $fopen(shifts_path, "r");
    if (in == 0) fail({"cannot open ", shifts_path});
    for (int index = 0; index < CELLS * DEVICES; index++) begin
      got = $fscanf(in, "%f", value);
      if (got != 1) fail({"fewer than 1536 shifts in ", shifts_path});
      model.shift[index] = value;
    end
    $fclose(in);
  endtask

  // WRITING
  task automatic write_response(input int chip, input int condition, input int powerup);
    string bits;
    bits = "";
    for (int cell_index = 0; cell_index < CELLS; cell_index++)
      bits = {bits, model.response[cell_index] ? "1" : "0"};
    $fdisplay(out, "%0d %s %0d %s", chip, name[condition], powerup, bits);
  endtask

  task automatic write_draws(input int chip);
    int draws;
    draws = $fopen(draws_path, chip == 0 ? "w" : "a");
    for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
      for (int device = 0; device < DEVICES; device++)
        $fwrite(draws, "%.6e ", model.shift[cell_index * DEVICES + device]);
      $fwrite(draws, "\n");
    end
    $fclose(draws);
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("devices=%s", devices_path)) fail("no +devices");
    if (!$value$plusargs("conditions=%s", conditions_path)) fail("no +conditions");
    if (!$value$plusargs("out=%s", out_path)) fail("no +out");
    if (!$value$plusargs("powerups=%d", powerups)) powerups = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("chips=%d", chips)) chips = 1;
    read_devices();
    read_conditions();
    out = $fopen(out_path, "w");
    if (out == 0) fail({"cannot open ", out_path});

    for (int chip = 0; chip < chips; chip++) begin
      if ($value$plusargs("shifts=%s", shifts_path)) begin
        if (chip > 0) fail("+shifts holds one chip");
        read_shifts();
      end else
        model.draw_mismatch(seed * 7919 + chip);
      if ($value$plusargs("draws=%s", draws_path))
        write_draws(chip);
      for (int condition = 0; condition < conditions; condition++) begin
        for (int device = 0; device < DEVICES; device++)
          model.weight[device] = weight[condition * DEVICES + device];
        model.offset = offset[condition];
        model.sigma_noise = sigma_noise[condition];
        model.noise_seed = seed * 104729 + chip * 1009 + condition * 17 + 1;
        for (int powerup = 0; powerup < powerups; powerup++) begin
          model.power_up();
          write_response(chip, condition, powerup);
        end
      end
    end
    $fclose(out);
    $finish;
  end

endmodule

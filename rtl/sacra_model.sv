// Real-number model of one SACRA power-up: each cell_index's outcome from its device threshold shifts.
module sacra_model #(
  parameter int CELLS = 256,
  parameter int DEVICES = 6
) ();

  // DEVICES
  // Index 0 is the side-A pull-down, whose gate is the reference of s (a_ref = 1).
  bit  is_nmos [DEVICES];
  real width [DEVICES];                           // um
  real length [DEVICES];                          // um

  // CELLS
  real shift [CELLS * DEVICES];                   // delvto, V
  bit  response [CELLS];

  // COEFFICIENTS OF ONE CONDITION
  real weight [DEVICES];
  real offset;                                    // b, V
  real sigma_noise;                               // V, 0 with the noise term off

  integer noise_seed;

  // KIT MISMATCH
  // The kit multiplies the NMOS draw by a size factor, but not the PMOS one (its models_fet.spice,
  // delvto of nfet_01v8 and pfet_01v8).
  function automatic real kit_sigma(input int device);
    real area;
    area = width[device] * length[device];
    if (!is_nmos[device])
      return 5.856e-3 / $sqrt(area);
    return 3.356e-3 / $sqrt(area) * (0.064 / length[device] + 0.992) * (0.245 / width[device] + 0.965)
           * (0.056 / area + 0.999);
  endfunction

  // Box-Muller, from the 32-bit generator so that a seed gives the same draws on every host.
  task automatic normal(inout integer seed, output real value);
    real first, second;
    first = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    value = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endtask

  task automatic draw_mismatch(input integer chip_seed);
    integer seed;
    real draw;
    seed = chip_seed;
    for (int cell_index = 0; cell_index < CELLS; cell_index++)
      for (int device = 0; device < DEVICES; device++) begin
        normal(seed, draw);
        shift[cell_index * DEVICES + device] = kit_sigma(device) * draw;
      end
  endtask

  // ONE POWER-UP
  function automatic real decision(input int cell_index);
    real s;
    s = offset;
    for (int device = 0; device < DEVICES; device++)
      s += weight[device] * shift[cell_index * DEVICES + device];
    return s;
  endfunction

  task automatic power_up();
    real s, draw;
    for (int cell_index = 0; cell_index < CELLS; cell_index++) begin
      s = decision(cell_index);
      if (sigma_noise > 0.0) begin
        normal(noise_seed, draw);
        s += sigma_noise * draw;
      end
      response[cell_index] = s > 0.0;
    end
  endtask

endmodule

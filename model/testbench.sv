// Stream testbench of the model: the bits of +bits=FILE at 100 Mpulse/s, rfout every STEP into +output=FILE
`timescale 1ps / 1fs

module testbench;
  localparam real STEP = 25e-12;
  localparam real SLOT = 10e-9;
  localparam real FIRST_EDGE = 2e-9;

  logic       clk = 0;
  logic       data = 0;
  logic [1:0] amp;
  real        rfout;
  int         count = 0;
  bit         done = 0;

  hogpulse_model #(.STEP(STEP)) model (.clk(clk), .data(data), .amp(amp), .rfout(rfout));

  // clock and data, data set half a slot before each edge as on the transistors
  initial begin
    string bit_path, line;
    int    code, bit_file, value;
    if (!$value$plusargs("code=%b", code)) $fatal(1, "testbench: no +code=11|10|01");
    if (!$value$plusargs("bits=%s", bit_path)) $fatal(1, "testbench: no +bits=FILE");
    amp = code[1:0];
    bit_file = $fopen(bit_path, "r");
    if (bit_file == 0) $fatal(1, "testbench: cannot open %s", bit_path);

    while ($fgets(line, bit_file) != 0) begin
      if ($sscanf(line, "%d", value) != 1 || (value != 0 && value != 1))
        $fatal(1, "testbench: line %0d of %s is not a bit: %s", count + 1, bit_path, line);
      data = value[0];
      #((count == 0 ? FIRST_EDGE : SLOT / 2) * 1e12) clk = 1;
      count++;
      #(SLOT / 2 * 1e12) clk = 0;
    end
    $fclose(bit_file);
    if (count == 0) $fatal(1, "testbench: no bits in %s", bit_path);
    #(SLOT / 2 * 1e12) done = 1;
  end

  // samples, taken 1 ps after each model update; the count bounds a run whose bits never end
  initial begin
    string output_path;
    int    file, samples;
    samples = 0;
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "testbench: no +output=FILE");
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "testbench: cannot open %s", output_path);
    $fdisplay(file, "time rfout");
    #(STEP * 1e12 + 1);
    while (!done) begin
      if (++samples > 20_000_000) $fatal(1, "testbench: more than 20 million samples");
      $fdisplay(file, "%.13e %.12e", $realtime * 1e-12 - 1e-12, rfout);
      #(STEP * 1e12);
    end
    $fclose(file);
    if (model.errors != 0) $fatal(1, "testbench: the model reported %0d input errors", model.errors);
    $finish;
  end
endmodule

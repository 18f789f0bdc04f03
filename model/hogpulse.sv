// Real-number model of the hogpulse transmitter for long random-data spectra. Each rising clk edge
// samples data and starts a pulse s*D(t) + C(t), where s is +1 for data 1 and -1 for data 0, D is
// the part that changes sign with the data and C the part common to both polarities, including the
// buffer window's transients at rfout. Both are sums of damped oscillations whose parameters are
// fitted to the transistors' pulses at one corner and read from a file at time zero.
`timescale 1ps / 1fs

module hogpulse_model #(
    parameter real STEP = 25e-12,
    parameter int  MAX_TERMS = 128,
    parameter int  RINGING = 4
) (
    input  logic       clk,
    input  logic       data,
    input  logic [1:0] amp,
    output real        rfout
);

  localparam real PI = 3.14159265358979323846;
  // a term is dropped once it has decayed by exp(-25), some 1e-11 of its amplitude
  localparam real SETTLED = 25.0;

  // terms: a * exp(-(age - start)/decay) * cos(2 pi f (age - start) + phase) for age >= start
  int  term_count;
  int  term_code[MAX_TERMS];
  bit  term_flips[MAX_TERMS];
  real term_start[MAX_TERMS];
  real term_amplitude[MAX_TERMS];
  real term_frequency[MAX_TERMS];
  real term_decay[MAX_TERMS];
  real term_phase[MAX_TERMS];

  // input errors at clock edges, for a testbench to check
  int  errors = 0;

  // pulses still ringing, newest at index 0
  real pulse_edge[RINGING];
  real pulse_sign[RINGING];
  int  pulse_code[RINGING];

  // parameter file
  initial begin : load
    string path, line, part;
    int    file, fields, code;
    real   start, amplitude, frequency, decay, phase;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "hogpulse_model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hogpulse_model: cannot open %s", path);
    term_count = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#" || line.substr(0, 3) == "code") continue;
      fields = $sscanf(line, "%b %s %f %f %f %f %f", code, part, start, amplitude, frequency, decay, phase);
      if (fields != 7 || decay <= 0.0) $fatal(1, "hogpulse_model: bad line in %s: %s", path, line);
      if (term_count == MAX_TERMS) $fatal(1, "hogpulse_model: more than %0d terms in %s", MAX_TERMS, path);
      term_code[term_count]      = code;
      term_flips[term_count]     = (part == "D");
      term_start[term_count]     = start;
      term_amplitude[term_count] = amplitude;
      term_frequency[term_count] = frequency;
      term_decay[term_count]     = decay;
      term_phase[term_count]     = phase;
      term_count++;
    end
    $fclose(file);
    if (term_count == 0) $fatal(1, "hogpulse_model: no terms in %s", path);
    for (int k = 0; k < RINGING; k++) pulse_code[k] = -1;
  end

  // new pulse on each rising edge
  always @(posedge clk) begin
    if (amp == 2'b00) begin
      $error("hogpulse_model: amplitude code 00 is not an operating code");
      errors++;
    end
    if ((^{data, amp}) === 1'bx) begin
      $error("hogpulse_model: data or amp unknown at a clock edge");
      errors++;
    end
    for (int k = RINGING - 1; k > 0; k--) begin
      pulse_edge[k] = pulse_edge[k-1];
      pulse_sign[k] = pulse_sign[k-1];
      pulse_code[k] = pulse_code[k-1];
    end
    pulse_edge[0] = $realtime * 1e-12;
    pulse_sign[0] = data ? 1.0 : -1.0;
    pulse_code[0] = amp;
  end

  function automatic real level(real now);
    real total = 0.0;
    for (int k = 0; k < RINGING; k++) begin
      if (pulse_code[k] < 0) continue;
      for (int i = 0; i < term_count; i++) begin
        real age;
        if (term_code[i] != pulse_code[k]) continue;
        age = now - pulse_edge[k] - term_start[i];
        if (age < 0.0 || age > SETTLED * term_decay[i]) continue;
        total += (term_flips[i] ? pulse_sign[k] : 1.0) * term_amplitude[i] * $exp(-age / term_decay[i])
                 * $cos(2.0 * PI * term_frequency[i] * age + term_phase[i]);
      end
    end
    return total;
  endfunction

  // rfout on a fixed grid
  initial begin
    rfout = 0.0;
    forever begin
      #(STEP * 1e12);
      rfout = level($realtime * 1e-12);
    end
  end

endmodule

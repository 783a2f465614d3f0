// Output spectrum probe for the model testbenches
`timescale 1ns / 1ps

module rdo_spectrum_probe #(
    parameter real STEP_NS = 2.0,
    parameter integer DECIMATION = 5000,
    parameter integer DEPTH = 65536
) (
    input real vin
);

  localparam real PI = 3.14159265358979;

  // Anti-alias filter, four first-order sections at 40 kHz
  // Its response is divided out of every bin, so bins up to 20 kHz read the
  // unfiltered density.
  localparam integer POLES = 4;
  localparam real CORNER_HZ = 40.0e3;

  real rate, pull;
  real stage1 = 0.0, stage2 = 0.0, stage3 = 0.0, stage4 = 0.0;
  real samples[0:DEPTH-1];
  real re[0:DEPTH-1];
  real im[0:DEPTH-1];
  real density[0:DEPTH/2];
  real resolution;
  integer last_bin = 0;
  integer count = 0;
  integer phase = 0;
  logic recording = 1'b0;

  initial begin
    rate = 1.0e9 / (STEP_NS * DECIMATION);
    pull = 1.0 - $exp(-2.0 * PI * CORNER_HZ * STEP_NS * 1.0e-9);
  end

  // Filter every step, store every DECIMATION-th output
  always #(STEP_NS) begin
    stage1 = stage1 + pull * (vin - stage1);
    stage2 = stage2 + pull * (stage1 - stage2);
    stage3 = stage3 + pull * (stage2 - stage3);
    stage4 = stage4 + pull * (stage3 - stage4);
    phase = phase + 1;
    if (phase == DECIMATION) begin
      phase = 0;
      if (recording && count < DEPTH) begin
        samples[count] = stage4;
        count = count + 1;
      end
    end
  end

  // Record a number of decimated samples from now on
  task automatic record(input integer length);
    if (length > DEPTH) $fatal(1, "spectrum probe: %0d samples asked, %0d held", length, DEPTH);
    count = 0;
    recording = 1'b1;
    wait (count >= length);
    recording = 1'b0;
  endtask

  // Transform re and im in place, radix 2
  task automatic fft(input integer size);
    integer i, j, k, bit_mask, span, half;
    real angle, wr, wi, tr, ti;
    j = 0;
    for (i = 1; i < size; i = i + 1) begin
      bit_mask = size >> 1;
      while (j & bit_mask) begin
        j = j ^ bit_mask;
        bit_mask = bit_mask >> 1;
      end
      j = j ^ bit_mask;
      if (i < j) begin
        tr = re[i];
        re[i] = re[j];
        re[j] = tr;
        ti = im[i];
        im[i] = im[j];
        im[j] = ti;
      end
    end
    for (span = 2; span <= size; span = span * 2) begin
      half = span / 2;
      for (k = 0; k < half; k = k + 1) begin
        angle = -2.0 * PI * k / span;
        wr = $cos(angle);
        wi = $sin(angle);
        for (i = k; i < size; i = i + span) begin
          tr = wr * re[i + half] - wi * im[i + half];
          ti = wr * im[i + half] + wi * re[i + half];
          re[i + half] = re[i] - tr;
          im[i + half] = im[i] - ti;
          re[i] = re[i] + tr;
          im[i] = im[i] + ti;
        end
      end
    end
  endtask

  // Average Hann-windowed periodograms, half overlapped, into a one-sided density
  task automatic analyze(input integer size, input integer length);
    integer segments, segment, start, n, k;
    real w, power, f, filter;
    if (size & (size - 1)) $fatal(1, "spectrum probe: segment of %0d is no power of two", size);
    if (length > count) $fatal(1, "spectrum probe: %0d samples asked, %0d recorded", length, count);
    if (length < size) $fatal(1, "spectrum probe: %0d samples are less than a segment of %0d", length, size);
    segments = (length - size) / (size / 2) + 1;
    last_bin = size / 2;
    resolution = rate / size;
    for (k = 0; k <= last_bin; k = k + 1) density[k] = 0.0;
    power = 0.0;
    for (n = 0; n < size; n = n + 1) begin
      w = 0.5 - 0.5 * $cos(2.0 * PI * n / size);
      power = power + w * w;
    end
    for (segment = 0; segment < segments; segment = segment + 1) begin
      start = segment * size / 2;
      for (n = 0; n < size; n = n + 1) begin
        re[n] = samples[start + n] * (0.5 - 0.5 * $cos(2.0 * PI * n / size));
        im[n] = 0.0;
      end
      fft(size);
      for (k = 0; k <= last_bin; k = k + 1) density[k] = density[k] + re[k] * re[k] + im[k] * im[k];
    end
    for (k = 0; k <= last_bin; k = k + 1) begin
      f = k * resolution;
      filter = $pow(1.0 + (f / CORNER_HZ) * (f / CORNER_HZ), -POLES);
      density[k] = 2.0 * density[k] / (segments * rate * power * filter);
    end
    $display("spectrum probe: %0d segments of %0d samples, %.3f Hz bins", segments, size, resolution);
  endtask

  // A-weighting of IEC 61672-1, as a power ratio
  function automatic real a_weight(input real f);
    real f2, ra;
    f2 = f * f;
    ra = (12194.0 ** 2) * f2 * f2
        / ((f2 + 20.6 ** 2) * $sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2)) * (f2 + 12194.0 ** 2));
    return (ra * (10.0 ** (2.0 / 20.0))) ** 2;
  endfunction

  // Integrate the density over a band, optionally A-weighted
  // Each bin counts for the part of its own width inside the band. Bins from
  // skip_low to skip_high (a tone) take the mean density of the two bins
  // beyond each side of them instead.
  function automatic real band_power(input real f_low, input real f_high, input logic weighted,
                                     input integer skip_low, input integer skip_high);
    real sum, f, overlap, s, fill;
    integer k;
    fill = 0.0;
    if (skip_low <= skip_high)
      fill = (density[skip_low - 1] + density[skip_low - 2] + density[skip_high + 1] + density[skip_high + 2]) / 4.0;
    sum = 0.0;
    for (k = 1; k < last_bin; k = k + 1) begin
      f = k * resolution;
      overlap = ((f + resolution / 2.0 < f_high) ? f + resolution / 2.0 : f_high)
              - ((f - resolution / 2.0 > f_low) ? f - resolution / 2.0 : f_low);
      if (overlap > 0.0) begin
        s = (k >= skip_low && k <= skip_high) ? fill : density[k];
        if (weighted) s = s * a_weight(f);
        sum = sum + s * overlap;
      end
    end
    return sum;
  endfunction

  // Power of a tone held in bins first to last
  function automatic real tone_power(input integer first, input integer last);
    real sum;
    integer k;
    sum = 0.0;
    for (k = first; k <= last; k = k + 1) sum = sum + density[k] * resolution;
    return sum;
  endfunction

endmodule

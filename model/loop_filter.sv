// Loop filter, R in series with C1 and C2 across, with the preset tie
`timescale 1ns/1fs
module loop_filter (
  input  logic step,
  input  real  current,     // A
  input  logic tie,         // 1 holds both capacitors at the preset
  input  real  preset,      // V
  input  real  r,
  input  real  c1,
  input  real  c2,
  output real  vctrl,       // V, across C2
  output real  vctrl_mean,  // V, mean over the interval just solved
  output logic solved       // toggles once an interval is solved
);
  real charge, difference, last, now, span, tau, settled, decay;
  real flowing;

  initial begin
    last = 0.0;
    flowing = 0.0;
    solved = 1'b0;
  end

  // Solve the filter exactly over each interval of constant current.
  // The charge on C1 and C2 grows with the current, while the voltage across R settles to
  // i R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2).
  always @(posedge step, current, tie, preset) begin
    now = $realtime * 1e-9;
    span = now - last;
    if (tie) begin
      charge = (c1 + c2) * preset;
      difference = 0.0;
      vctrl_mean = preset;
    end else if (span > 0.0) begin
      tau = r * c1 * c2 / (c1 + c2);
      settled = flowing * r * c1 / (c1 + c2);
      decay = $exp(-span / tau);
      vctrl_mean = (charge + 0.5 * flowing * span
                    + c1 * (settled + (difference - settled) * tau * (1.0 - decay) / span)) / (c1 + c2);
      charge = charge + flowing * span;
      difference = settled + (difference - settled) * decay;
    end
    last = now;
    flowing = current;
    vctrl = (charge + c1 * difference) / (c1 + c2);
    solved = ~solved;
  end
endmodule

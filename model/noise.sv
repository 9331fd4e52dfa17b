// Seeded Gaussian draws
package noise;

  // Box-Muller on two draws of $random, so a run repeats exactly from its seed
  task automatic gaussian(inout integer state, output real value);
    integer first, second;
    real u1, u2;
    first = $random(state);
    second = $random(state);
    u1 = ($unsigned(first) + 0.5) / 4294967296.0;
    u2 = ($unsigned(second) + 0.5) / 4294967296.0;
    value = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endtask

endpackage

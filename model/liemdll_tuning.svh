// Ring frequency against band and DAC code at the corner temperature, from the corner's tuning table. Included
// after liemdll_parameters.svh by the model and by the benches that choose targets from it.

localparam int TopCode = 127;

// DAC current in units of its step at a real code, straight on past the ends
function automatic real dac_units(real x);
  int below;
  if (x <= 0.0)
    return DacUnits[0] + x * (DacUnits[1] - DacUnits[0]);
  if (x >= real'(TopCode))
    return DacUnits[TopCode] + (x - real'(TopCode)) * (DacUnits[TopCode] - DacUnits[TopCode - 1]);
  below = int'($floor(x));
  return DacUnits[below] + (x - real'(below)) * (DacUnits[below + 1] - DacUnits[below]);
endfunction

// f = f_a (u / u_a)^k between neighbouring table points a and b, k = ln(f_b / f_a) / ln(u_b / u_a)
function automatic real band_frequency(int b, real units);
  int  a;
  real power;
  a = 0;
  while (a < PointCount[b] - 2 && units > PointUnits[b][a + 1])
    a++;
  power = $ln(PointFrequency[b][a + 1] / PointFrequency[b][a]) / $ln(PointUnits[b][a + 1] / PointUnits[b][a]);
  return PointFrequency[b][a] * $pow(units / PointUnits[b][a], power);
endfunction

// the temperature moves the ring as a shift of its code, a fixed amount per degree on each side of the corner
function automatic real drift_codes(int b, real at_temperature);
  real moved;
  moved = at_temperature - CornerTemperature;
  return (moved > 0.0 ? DriftHot[b] : DriftCold[b]) * moved;
endfunction

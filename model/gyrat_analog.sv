// Real-number model of the Gyrat core with its four sites, the DAC and the comparator.
`timescale 1ns / 1ps

module gyrat_analog #(
  // CORE AND SITES
  // Defaults are the model bench's fit at tt on the extracted core and site (tools/model_bench.py).
  parameter real FitCentre        = 40.0,           // C
  parameter real Vo1AtCentre      = 0.505143523,    // V, every site at the die temperature
  parameter real DieSlope         = 0.88326814e-3,  // V/C, Sdie
  parameter real DieBow           = 5.40027347e-8,  // V/C^2
  parameter real SiteSlope        = 1.17376878e-3,  // V/C, S at the fit centre
  parameter real SiteSlopeDrift   = 1.50320626e-6,  // V/C^2
  parameter real SiteSlopeBow     = -1.30158847e-9, // V/C^3
  parameter real SlopeFactor      = 1.48681768,     // n of M3 at the fit centre, from four sites in parallel
  parameter real SlopeFactorDrift = 0.462044758e-3, // 1/C
  parameter real SlopeFactorBow   = 8.48301589e-6,  // 1/C^2
  parameter real OpenVo1          = 3.0,            // V, enabled with no site selected

  // CONVERSION
  // The design's reference taps, and the comparator bench's offset and step at tt (schematic).
  // The quarter and three-quarter drops are today's step scaled by 1/2 and 3/2 (0.938 of the
  // design's 1/4 and 3/4 LSB, as the step is of 1/2 LSB) until a comparator run with the
  // quarter leg gives them.
  parameter real Vrefl                  = 0.254,          // V
  parameter real Vrefh                  = 0.766,          // V
  parameter real ComparatorOffset       = 0.068e-3,       // V, mean of the level 0 and level 2 thresholds
  parameter real DitherStep             = 0.469e-3,       // V, level 2 threshold below level 0
  parameter real DitherQuarterStep      = 0.2345e-3,      // V, level 1 threshold below level 0
  parameter real DitherThreeQuarterStep = 0.7035e-3,      // V, level 3 threshold below level 0
  parameter real DecisionDelay          = 20.0            // ns, strobe to decision
) (
  input  logic [3:0] sel,            // one-hot site select from the sequencer (all four during the wait)
  input  logic [8:0] dac,
  input  logic       strobe,         // latch fires while high (see rtl/gyrat_seq.sv)
  input  logic       dither,         // 1/2 LSB leg
  input  logic       dither_quarter, // 1/4 LSB leg
  input  logic       en_a,
  output logic       decision
);

  localparam real Boltzmann   = 1.380649e-23;
  localparam real Charge      = 1.602176634e-19;
  localparam real ZeroCelsius = 273.15;

  real tdie;                   // die temperature in C, set hierarchically by a testbench
  real trise [4];              // each site's rise above tdie in C (A..D)
  real offset_v [4];           // each site's mismatch offset in V

  real vo1;                    // VO1 at the last strobe
  real vdac;                   // DAC output at the last strobe

  initial begin
    tdie = 27.0;
    foreach (trise[i]) begin
      trise[i]    = 0.0;
      offset_v[i] = 0.0;
    end
    vo1      = 0.0;
    vdac     = Vrefl;
    decision = 1'b0;
  end

  // LOOP
  // Whole-die term: VO1(T) = VO1(T0) - Sdie*(T - T0) + bow*(T - T0)^2.
  function automatic real die_vo1(input real temp);
    real x;
    x = temp - FitCentre;
    return Vo1AtCentre - DieSlope * x + DieBow * x * x;
  endfunction

  // Site slope S(T) = k*|dVGS3/dT| at the loop current, as a quadratic in the die temperature.
  function automatic real site_slope(input real temp);
    real x;
    x = temp - FitCentre;
    return SiteSlope + SiteSlopeDrift * x + SiteSlopeBow * x * x;
  endfunction

  // A site heated by rise above the core lowers VO1 by the integral of S over the rise,
  // taken at its midpoint.
  function automatic real site_vo1(input int site);
    return die_vo1(tdie) - trise[site] * site_slope(tdie + trise[site] / 2.0) + offset_v[site];
  endfunction

  function automatic real slope_factor(input real temp);
    real x;
    x = temp - FitCentre;
    return SlopeFactor + SlopeFactorDrift * x + SlopeFactorBow * x * x;
  endfunction

  // Sites selected together share I2 as weakly inverted diodes in parallel:
  // VO1 = -n*Ut*ln(sum of exp(-VO1_i/(n*Ut))).
  function automatic real vo1_now();
    real thermal, sum;
    if (!en_a)
      return 0.0;
    if (sel == 4'b0000)
      return OpenVo1;
    thermal = slope_factor(tdie) * Boltzmann * (tdie + ZeroCelsius) / Charge;
    sum = 0.0;
    for (int site = 0; site < 4; site++)
      if (sel[site])
        sum += $exp(-site_vo1(site) / thermal);
    return -thermal * $ln(sum);
  endfunction

  // DAC
  function automatic real dac_voltage(input logic [8:0] code);
    return Vrefl + code * (Vrefh - Vrefl) / 512.0;
  endfunction

  // COMPARATOR
  // Decision is high when VO1 is above VDAC by more than the threshold. The dither level,
  // 2*dither + dither_quarter in quarter LSB, lowers the threshold, so a dithered search reads
  // as if VO1 were higher.
  function automatic real level_threshold(input logic [1:0] level);
    case (level)
      2'd1:    return ComparatorOffset + DitherStep / 2.0 - DitherQuarterStep;
      2'd2:    return ComparatorOffset - DitherStep / 2.0;
      2'd3:    return ComparatorOffset + DitherStep / 2.0 - DitherThreeQuarterStep;
      default: return ComparatorOffset + DitherStep / 2.0;
    endcase
  endfunction

  // An unknown leg, left unconnected for example, gives an unknown decision rather than a level.
  // Icarus 13 gives a wrong $isunknown on some concatenations, so a reduction XOR is used.
  function automatic logic compare();
    if ((dither ^ dither_quarter) === 1'bx)
      return 1'bx;
    return (vo1 - vdac) > level_threshold({dither, dither_quarter});
  endfunction

  always @(posedge strobe) begin
    if (en_a) begin
      vo1  = vo1_now();
      vdac = dac_voltage(dac);
      decision <= #(DecisionDelay) compare();
    end
  end

  // The comparator's output stage is forced while the core is off, which reads as low.
  always @(negedge en_a)
    decision <= 1'b0;

endmodule

// Tintap behavioural model

// Terminal order of an instance: VDD VDD_LOGIC VSS VREFP VREFN CODE[0] ...
// CODE[9] VOUT, since OpenVAF expands a bus from index 0 upward.

`include "constants.vams"
`include "disciplines.vams"

module tintap(VDD, VDD_LOGIC, VSS, VREFP, VREFN, CODE, VOUT);
  inout VDD, VDD_LOGIC, VSS, VREFP, VREFN;
  input [9:0] CODE;
  output VOUT;
  electrical VDD, VDD_LOGIC, VSS, VREFP, VREFN, VOUT;
  electrical [9:0] CODE;
  electrical settled;

  // Relative error of each coarse unit against the mean of the 32, unit 0 at VREFN
  parameter real coarse_error0 = 0.0;
  parameter real coarse_error1 = 0.0;
  parameter real coarse_error2 = 0.0;
  parameter real coarse_error3 = 0.0;
  parameter real coarse_error4 = 0.0;
  parameter real coarse_error5 = 0.0;
  parameter real coarse_error6 = 0.0;
  parameter real coarse_error7 = 0.0;
  parameter real coarse_error8 = 0.0;
  parameter real coarse_error9 = 0.0;
  parameter real coarse_error10 = 0.0;
  parameter real coarse_error11 = 0.0;
  parameter real coarse_error12 = 0.0;
  parameter real coarse_error13 = 0.0;
  parameter real coarse_error14 = 0.0;
  parameter real coarse_error15 = 0.0;
  parameter real coarse_error16 = 0.0;
  parameter real coarse_error17 = 0.0;
  parameter real coarse_error18 = 0.0;
  parameter real coarse_error19 = 0.0;
  parameter real coarse_error20 = 0.0;
  parameter real coarse_error21 = 0.0;
  parameter real coarse_error22 = 0.0;
  parameter real coarse_error23 = 0.0;
  parameter real coarse_error24 = 0.0;
  parameter real coarse_error25 = 0.0;
  parameter real coarse_error26 = 0.0;
  parameter real coarse_error27 = 0.0;
  parameter real coarse_error28 = 0.0;
  parameter real coarse_error29 = 0.0;
  parameter real coarse_error30 = 0.0;
  parameter real coarse_error31 = 0.0;

  // Relative error of each interpolator unit against the mean of the 32, unit 0 at IB
  parameter real interp_error0 = 0.0;
  parameter real interp_error1 = 0.0;
  parameter real interp_error2 = 0.0;
  parameter real interp_error3 = 0.0;
  parameter real interp_error4 = 0.0;
  parameter real interp_error5 = 0.0;
  parameter real interp_error6 = 0.0;
  parameter real interp_error7 = 0.0;
  parameter real interp_error8 = 0.0;
  parameter real interp_error9 = 0.0;
  parameter real interp_error10 = 0.0;
  parameter real interp_error11 = 0.0;
  parameter real interp_error12 = 0.0;
  parameter real interp_error13 = 0.0;
  parameter real interp_error14 = 0.0;
  parameter real interp_error15 = 0.0;
  parameter real interp_error16 = 0.0;
  parameter real interp_error17 = 0.0;
  parameter real interp_error18 = 0.0;
  parameter real interp_error19 = 0.0;
  parameter real interp_error20 = 0.0;
  parameter real interp_error21 = 0.0;
  parameter real interp_error22 = 0.0;
  parameter real interp_error23 = 0.0;
  parameter real interp_error24 = 0.0;
  parameter real interp_error25 = 0.0;
  parameter real interp_error26 = 0.0;
  parameter real interp_error27 = 0.0;
  parameter real interp_error28 = 0.0;
  parameter real interp_error29 = 0.0;
  parameter real interp_error30 = 0.0;
  parameter real interp_error31 = 0.0;

  // Interpolator span over one coarse step, less one (replica ratio error)
  parameter real span_error = 0.0;

  // Mean coarse unit, for the residual's pull on the string and the reference current
  parameter real coarse_unit_ohm = 2.0e3 from (0:inf);

  // Tap switch and run switch in series between the coarse tap and IB
  parameter real switch_ohm = 0.0 from [0:inf);

  // Residual current from IB into the coarse tap after calibration, taps 0, 16 and 31
  parameter real residual_bottom = 0.0;
  parameter real residual_middle = 0.0;
  parameter real residual_top = 0.0;

  // Untrimmed buffer offset at codes 0, 512 and 992, which moves with the input level
  parameter real offset_bottom = 0.0;
  parameter real offset_middle = 0.0;
  parameter real offset_top = 0.0;

  // First-order settling time constant of the buffer
  parameter real tau = 0.5e-6 from (0:inf);

  integer coarse, fine, code;
  real threshold, coarse_total, coarse_below, fine_total, fine_below;
  real residual, offset, tap, bottom, span, target;

  analog begin
    // Read the code bits at half the logic supply
    threshold = V(VDD_LOGIC, VSS) / 2.0;
    coarse = (V(CODE[9], VSS) > threshold ? 16 : 0)
      + (V(CODE[8], VSS) > threshold ? 8 : 0)
      + (V(CODE[7], VSS) > threshold ? 4 : 0)
      + (V(CODE[6], VSS) > threshold ? 2 : 0)
      + (V(CODE[5], VSS) > threshold ? 1 : 0);
    fine = (V(CODE[4], VSS) > threshold ? 16 : 0)
      + (V(CODE[3], VSS) > threshold ? 8 : 0)
      + (V(CODE[2], VSS) > threshold ? 4 : 0)
      + (V(CODE[1], VSS) > threshold ? 2 : 0)
      + (V(CODE[0], VSS) > threshold ? 1 : 0);

    // Sum the coarse units, all and below the selected tap
    coarse_total = 32.0
      + coarse_error0 + coarse_error1 + coarse_error2 + coarse_error3 + coarse_error4 + coarse_error5 + coarse_error6 + coarse_error7 +
      coarse_error8 + coarse_error9 + coarse_error10 + coarse_error11 + coarse_error12 + coarse_error13 + coarse_error14 + coarse_error15 +
      coarse_error16 + coarse_error17 + coarse_error18 + coarse_error19 + coarse_error20 + coarse_error21 + coarse_error22 + coarse_error23 +
      coarse_error24 + coarse_error25 + coarse_error26 + coarse_error27 + coarse_error28 + coarse_error29 + coarse_error30 + coarse_error31;
    coarse_below = coarse
      + (coarse > 0 ? coarse_error0 : 0.0)
      + (coarse > 1 ? coarse_error1 : 0.0)
      + (coarse > 2 ? coarse_error2 : 0.0)
      + (coarse > 3 ? coarse_error3 : 0.0)
      + (coarse > 4 ? coarse_error4 : 0.0)
      + (coarse > 5 ? coarse_error5 : 0.0)
      + (coarse > 6 ? coarse_error6 : 0.0)
      + (coarse > 7 ? coarse_error7 : 0.0)
      + (coarse > 8 ? coarse_error8 : 0.0)
      + (coarse > 9 ? coarse_error9 : 0.0)
      + (coarse > 10 ? coarse_error10 : 0.0)
      + (coarse > 11 ? coarse_error11 : 0.0)
      + (coarse > 12 ? coarse_error12 : 0.0)
      + (coarse > 13 ? coarse_error13 : 0.0)
      + (coarse > 14 ? coarse_error14 : 0.0)
      + (coarse > 15 ? coarse_error15 : 0.0)
      + (coarse > 16 ? coarse_error16 : 0.0)
      + (coarse > 17 ? coarse_error17 : 0.0)
      + (coarse > 18 ? coarse_error18 : 0.0)
      + (coarse > 19 ? coarse_error19 : 0.0)
      + (coarse > 20 ? coarse_error20 : 0.0)
      + (coarse > 21 ? coarse_error21 : 0.0)
      + (coarse > 22 ? coarse_error22 : 0.0)
      + (coarse > 23 ? coarse_error23 : 0.0)
      + (coarse > 24 ? coarse_error24 : 0.0)
      + (coarse > 25 ? coarse_error25 : 0.0)
      + (coarse > 26 ? coarse_error26 : 0.0)
      + (coarse > 27 ? coarse_error27 : 0.0)
      + (coarse > 28 ? coarse_error28 : 0.0)
      + (coarse > 29 ? coarse_error29 : 0.0)
      + (coarse > 30 ? coarse_error30 : 0.0);

    // Sum the interpolator units, all and below the selected tap
    fine_total = 32.0
      + interp_error0 + interp_error1 + interp_error2 + interp_error3 + interp_error4 + interp_error5 + interp_error6 + interp_error7 +
      interp_error8 + interp_error9 + interp_error10 + interp_error11 + interp_error12 + interp_error13 + interp_error14 + interp_error15 +
      interp_error16 + interp_error17 + interp_error18 + interp_error19 + interp_error20 + interp_error21 + interp_error22 + interp_error23 +
      interp_error24 + interp_error25 + interp_error26 + interp_error27 + interp_error28 + interp_error29 + interp_error30 + interp_error31;
    fine_below = fine
      + (fine > 0 ? interp_error0 : 0.0)
      + (fine > 1 ? interp_error1 : 0.0)
      + (fine > 2 ? interp_error2 : 0.0)
      + (fine > 3 ? interp_error3 : 0.0)
      + (fine > 4 ? interp_error4 : 0.0)
      + (fine > 5 ? interp_error5 : 0.0)
      + (fine > 6 ? interp_error6 : 0.0)
      + (fine > 7 ? interp_error7 : 0.0)
      + (fine > 8 ? interp_error8 : 0.0)
      + (fine > 9 ? interp_error9 : 0.0)
      + (fine > 10 ? interp_error10 : 0.0)
      + (fine > 11 ? interp_error11 : 0.0)
      + (fine > 12 ? interp_error12 : 0.0)
      + (fine > 13 ? interp_error13 : 0.0)
      + (fine > 14 ? interp_error14 : 0.0)
      + (fine > 15 ? interp_error15 : 0.0)
      + (fine > 16 ? interp_error16 : 0.0)
      + (fine > 17 ? interp_error17 : 0.0)
      + (fine > 18 ? interp_error18 : 0.0)
      + (fine > 19 ? interp_error19 : 0.0)
      + (fine > 20 ? interp_error20 : 0.0)
      + (fine > 21 ? interp_error21 : 0.0)
      + (fine > 22 ? interp_error22 : 0.0)
      + (fine > 23 ? interp_error23 : 0.0)
      + (fine > 24 ? interp_error24 : 0.0)
      + (fine > 25 ? interp_error25 : 0.0)
      + (fine > 26 ? interp_error26 : 0.0)
      + (fine > 27 ? interp_error27 : 0.0)
      + (fine > 28 ? interp_error28 : 0.0)
      + (fine > 29 ? interp_error29 : 0.0)
      + (fine > 30 ? interp_error30 : 0.0);

    // Interpolate the residual between the bottom, middle and top taps
    if (coarse <= 16)
      residual = residual_bottom + (residual_middle - residual_bottom) * coarse / 16.0;
    else
      residual = residual_middle + (residual_top - residual_middle) * (coarse - 16) / 15.0;

    // Interpolate the buffer offset between codes 0, 512 and 992, on to 1023
    code = 32 * coarse + fine;
    if (code <= 512)
      offset = offset_bottom + (offset_middle - offset_bottom) * code / 512.0;
    else
      offset = offset_middle + (offset_top - offset_middle) * (code - 512) / 480.0;

    // Coarse tap, raised by the residual through the string on either side
    tap = V(VREFN, VSS) + V(VREFP, VREFN) * coarse_below / coarse_total
      + residual * coarse_unit_ohm * coarse_below * (coarse_total - coarse_below) / coarse_total;

    // IB sits above the tap by the residual through the switches
    bottom = tap + residual * switch_ohm;

    // Interpolator tap over IB, the span one coarse step times the replica ratio
    span = (1.0 + span_error) * V(VREFP, VREFN) / 32.0;
    target = bottom + span * fine_below / fine_total + offset;

    // Settle with one time constant: 1 S against tau farads
    I(settled, VSS) <+ V(settled, VSS) - target;
    I(settled, VSS) <+ ddt(tau * V(settled, VSS));
    V(VOUT, VSS) <+ V(settled, VSS);

    // Load the references with the coarse string
    I(VREFP, VREFN) <+ V(VREFP, VREFN) / (coarse_unit_ohm * coarse_total);
  end
endmodule

// Behavioural oscillator for the Azorel loop model

`include "constants.vams"
`include "disciplines.vams"

module vco(outp, outn, vctrl, band3, band2, band1, band0, phase, vss);
  inout outp, outn, vctrl, band3, band2, band1, band0, phase, vss;
  electrical outp, outn, vctrl, band3, band2, band1, band0, phase, vss;

  (* type="instance" *) parameter real f_top = 6.95e9 from (0:inf);
  (* type="instance" *) parameter real f_step = 70e6 from [0:inf);
  (* type="instance" *) parameter real kvco = 225e6;
  (* type="instance" *) parameter real vmid = 0.6;
  (* type="instance" *) parameter real vcm = 0.6;
  (* type="instance" *) parameter real amplitude = 1.0 from [0:inf);
  (* type="instance" *) parameter real vdd = 1.2 from (0:inf);

  // The phase node holds cycles, so 1 nF turns hertz into amperes. The node has no
  // DC path, so the testbench must set its start value with .ic.
  parameter real cphase = 1e-9;

  real code, frequency, wave;

  analog begin
    // band code
    code = 0;
    if (V(band3, vss) > vdd / 2) code = code + 8;
    if (V(band2, vss) > vdd / 2) code = code + 4;
    if (V(band1, vss) > vdd / 2) code = code + 2;
    if (V(band0, vss) > vdd / 2) code = code + 1;

    frequency = f_top - code * f_step + kvco * (V(vctrl, vss) - vmid);

    // phase integration
    I(phase, vss) <+ cphase * ddt(V(phase, vss));
    I(phase, vss) <+ -cphase * frequency;

    // differential sine
    wave = 0.5 * amplitude * sin(`M_TWO_PI * V(phase, vss));
    V(outp, vss) <+ vcm + wave;
    V(outn, vss) <+ vcm - wave;
  end
endmodule

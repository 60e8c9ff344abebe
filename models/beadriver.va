// beadriver core model

`include "constants.vams"
`include "disciplines.vams"

module beadriver_core(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical dominant, level, pair_slope, pair, linear;

    // open loop, loaded as in the driver
    parameter real a0 = 3e5 from (1:inf);
    parameter real f1 = 4.0 from (0:inf);           // dominant pole, Hz
    parameter real fn = 3e6 from (0:inf);           // non-dominant pair, Hz
    parameter real qn = 0.7 from (0:inf);           // its quality factor
    parameter real f3 = 30e6 from (0:inf);          // last real pole, Hz

    // large signal
    parameter real slew_rise = 2e6 from (0:inf);    // V/s
    parameter real slew_fall = 2e6 from (0:inf);    // V/s
    parameter real knee = 2 from [1:inf);           // sharpness of the slew limit
    parameter real k2 = 0 from (-inf:inf);          // output polynomial, 1/V
    parameter real k3 = 0 from (-inf:inf);          // output polynomial, 1/V^2
    parameter real reach = 0.8 from (0:inf);        // polynomial's extent either side of mid-supply, V
    parameter real fh = 1e12 from (0:inf);          // output stage's local loops, Hz
    parameter real vos = 0 from (-inf:inf);         // input offset, V

    // ports
    parameter real cin = 100e-15 from [0:inf);      // each input to VSS
    parameter real rout = 1 from (0:inf);           // behind the polynomial
    parameter real iq = 480e-6 from [0:inf);        // supply current

    // State nodes hold volts through unit-scaled capacitors
    real scale, w1, wn, w3, wh, mid, drive, rate, gain, x, bend, slope, y;

    analog begin
        scale = 1e-12;
        w1 = `M_TWO_PI * f1;
        wn = `M_TWO_PI * fn;
        w3 = `M_TWO_PI * f3;
        wh = `M_TWO_PI * fh;
        mid = V(vdd, vss) / 2;

        // Dominant pole, with the rate limited to the slew in either direction
        drive = w1 * (a0 * (V(inp, inn) + vos) - V(dominant, vss));
        // The limit leaves the operating point alone and is kept out of it, where it would starve Newton's steps.
        if (analysis("static"))
            rate = drive;
        else if (drive >= 0)
            rate = drive / pow(1 + pow(drive / slew_rise, knee), 1 / knee);
        else
            rate = drive / pow(1 + pow(-drive / slew_fall, knee), 1 / knee);

        // The output polynomial's slope would scale the gain at every frequency. The output stage's Miller
        // loops keep it out of the gain-bandwidth, and suppress the stage's distortion, up to about fh:
        // the dominant pole's rate is divided by the slope at the output level low-passed at fh.
        I(level, vss) <+ scale * (ddt(V(level, vss)) - wh * (V(dominant, vss) - V(level, vss)));
        x = V(level, vss);
        if (x > reach || x < -reach)
            gain = 1 + 2 * k2 * (x > 0 ? reach : -reach) + 3 * k3 * reach * reach;
        else
            gain = 1 + 2 * k2 * x + 3 * k3 * x * x;
        I(dominant, vss) <+ scale * (ddt(V(dominant, vss)) - rate / gain);

        // Non-dominant complex pair
        I(pair_slope, vss) <+ scale * (ddt(V(pair_slope, vss)) - wn * (V(dominant, vss) - V(pair, vss))
                                       + wn / qn * V(pair_slope, vss));
        I(pair, vss) <+ scale * (ddt(V(pair, vss)) - wn * V(pair_slope, vss));

        // Last real pole
        I(linear, vss) <+ scale * (ddt(V(linear, vss)) - w3 * (V(pair, vss) - V(linear, vss)));

        // Output stage polynomial about mid-supply
        // Past its reach the polynomial goes on as its tangent, so the output stays monotonic and the
        // operating point has one root.
        x = V(linear, vss);
        if (x > reach || x < -reach) begin
            bend = x > 0 ? reach : -reach;
            slope = 1 + 2 * k2 * bend + 3 * k3 * bend * bend;
            y = mid + bend + k2 * bend * bend + k3 * bend * bend * bend + slope * (x - bend);
        end else
            y = mid + x + k2 * x * x + k3 * x * x * x;
        I(out, vss) <+ (V(out, vss) - y) / rout;

        // Inputs and supply
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(vdd, vss) <+ iq;
    end
endmodule

// Kutvane behavioural model: the buffer's open loop as fitted poles and zeros, with slew, offset, noise,
// output impedance, power-down and the wake timer
`include "disciplines.vams"

module kutvane(vdd, vss, ref, sense, out, en);
    inout vdd, vss, ref, sense, out, en;
    electrical vdd, vss, ref, sense, out, en;
    electrical x1, u, w, nz, wake;

    // FITTED AT THE CORNER
    parameter real a0 = 2.5e4 from (1:inf);           // dc gain, V/V
    parameter real p1 = 300 from (0:inf);             // dominant pole, rad/s
    parameter real w0 = 6e7 from (0:inf);             // inner pole pair, rad/s
    parameter real zeta = 0.7 from (0:inf);           // damping of the inner pair
    parameter real z1 = 3e7 from (0:inf);             // first left-half-plane zero, rad/s
    parameter real z2 = 3e8 from (0:inf);             // second left-half-plane zero, rad/s
    parameter real ro = 300 from (0:inf);             // output resistance, Ohm
    parameter real sr_rise = 6e5 from (0:inf);        // slew rate of a rising output, V/s
    parameter real sr_fall = 6e5 from (0:inf);        // slew rate of a falling output, V/s
    parameter real vos = 0;                           // input offset, V
    parameter real sn_white = 7e-16 from [0:inf);     // white input noise, V^2/Hz
    parameter real sn_flicker = 1e-12 from [0:inf);   // flicker input noise at 1 Hz, V^2/Hz
    parameter real idd = 250e-6 from [0:inf);         // idle supply current, A
    parameter real ipd = 20e-9 from [0:inf);          // supply current with en at 0, A
    parameter real twake = 25e-6 from (0:inf);        // from en rising until the loop takes the net, s

    // POWER-DOWN
    parameter real goff = 1e-12 from [0:inf);         // output conductance with en at 0, S
    parameter real en_width = 0.02 from (0:inf);      // width of the en threshold, V
    parameter real en_least = 0.3 from (0:inf);       // least threshold of en, so a dead supply reads as off, V
    parameter real tclear = 100e-9 from (0:inf);      // timer reset with en at 0, s
    parameter real wtrack = 1e7 from (0:inf);         // rate at which the states follow the net while off, rad/s

    // Scale of the state equations: every state node carries a conductance of gs, so the
    // matrix stays well conditioned whatever the time constants.
    parameter real gs = 1e-3 from (0:inf);
    parameter real rn = 1e3 from (0:inf);             // noise node resistance

    real vd, drive, swing, loop, track, y, threshold, on, ready;

    analog begin
        // ENABLE
        threshold = V(vdd, vss) / 2;
        if (threshold < en_least)
            threshold = en_least;
        on = 0.5 * (1 + tanh((V(en, vss) - threshold) / en_width));

        // WAKE TIMER
        // The timer charges towards 2 and crosses 1 at twake after en rises; en at 0 clears it.
        I(wake, vss) <+ gs * twake * (ddt(V(wake, vss))
                                      - on * ln(2) / twake * (2 - V(wake, vss))
                                      + (1 - on) * V(wake, vss) / tclear);
        ready = on * 0.5 * (1 + tanh((V(wake, vss) - 1) / 0.01));

        // SUPPLY
        I(vdd, vss) <+ ipd + on * (idd - ipd);

        // INPUT NOISE
        I(nz) <+ V(nz) / rn;
        I(nz) <+ white_noise(sn_white / (rn * rn), "white");
        I(nz) <+ flicker_noise(sn_flicker / (rn * rn), 1, "flicker");

        // DOMINANT POLE WITH SLEW LIMIT
        // Until ready the state follows the net instead, so the loop starts from where the net is.
        vd = V(ref, sense) + vos + V(nz);
        drive = a0 * vd - V(x1, vss);
        if (drive > 0)
            swing = sr_rise / p1;
        else
            swing = sr_fall / p1;
        loop = p1 * swing * tanh(drive / swing);
        track = wtrack * (V(out, vss) - V(x1, vss));
        I(x1, vss) <+ gs * (ddt(V(x1, vss)) - ready * loop - (1 - ready) * track) / p1;

        // INNER POLE PAIR
        I(u, vss) <+ gs * (ddt(V(u, vss)) / w0 - V(w, vss));
        I(w, vss) <+ gs * (ddt(V(w, vss)) / w0 - (V(x1, vss) - V(u, vss) - 2 * zeta * V(w, vss)));

        // ZEROS
        y = V(u, vss) + (1 / z1 + 1 / z2) * w0 * V(w, vss)
            + w0 * w0 / (z1 * z2) * (V(x1, vss) - V(u, vss) - 2 * zeta * V(w, vss));

        // OUTPUT
        I(out, vss) <+ ready * (V(out, vss) - y) / ro + goff * V(out, vss);
    end
endmodule

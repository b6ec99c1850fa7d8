// Euplo channel model

`include "constants.vams"
`include "disciplines.vams"

module euplo(vdd, vss, iin, iout, d0, d1, d2, d3, d4, d5, cal, cmp_en, cmp);
    inout vdd, vss, iin, iout;
    input d0, d1, d2, d3, d4, d5, cal, cmp_en;
    output cmp;
    electrical vdd, vss, iin, iout, d0, d1, d2, d3, d4, d5, cal, cmp_en, cmp;
    electrical loop, dec;

    // law and trim, fitted at code 32 with cal low (10 nA to 10 uA, 10 points a decade)
    parameter real slope = 200e-9 from (0:inf);   // output per decade
    parameter real i0 = 5e-9 from (0:inf);        // zero crossing of the fitted line
    parameter real span = 0.4 from (-1:1);        // Ib2(64)/Ib2(32) - 1
    parameter real lift = 0 from (-inf:inf);      // rise near the intercept, A
    parameter real bend = 0 from (-inf:inf);      // rise at the top of the range, A
    parameter real ifloor = 10e-9 from (0:inf);   // width of the output's floor at zero

    // calibration
    parameter real ical = 50e-9 from (0:inf);     // cal source, as the fitted line reads it
    parameter real ith = 200e-9 from (0:inf);     // comparator threshold: Ib4 copy plus offset
    parameter real cmp_width = 1e-12 from (0:inf);
    parameter real cmp_swing = 1 from (0:1];      // high level as a share of the supply
    parameter real tau_cmp = 1e-6 from (0:inf);

    // input node and loop
    parameter real n = 1.5 from (0:inf);          // slope factor of the pin's log device
    parameter real vin = 0.5;                     // pin voltage at 10 nA
    parameter real tau_loop = 4e-6 from (0:inf);

    parameter real idd = 8e-6 from [0:inf);
    parameter real vlogic = 20e-3 from (0:inf);   // width of the logic inputs' threshold

    // loop node in uA, comparator output resistance, dark floor of the stage input
    localparam real iscale = 1e-6;
    localparam real rcmp = 1e3;
    localparam real idark = 1e-18;

    integer j;
    real half, bits, code, wcal, wen, ib2, ilog, istage, r, law, x, shape, out, target;
    real u, w, s, hsum, ssum, wsum, wwsum, whsum, usum, uusum, ussum, ha, hb, sa, sb;

    analog begin
        half = V(vdd, vss) / 2;

        // code from d5..d0, cal and cmp_en, each with a smooth threshold at vdd/2
        bits = 1 * (1 + tanh((V(d0, vss) - half) / vlogic)) / 2
             + 2 * (1 + tanh((V(d1, vss) - half) / vlogic)) / 2
             + 4 * (1 + tanh((V(d2, vss) - half) / vlogic)) / 2
             + 8 * (1 + tanh((V(d3, vss) - half) / vlogic)) / 2
             + 16 * (1 + tanh((V(d4, vss) - half) / vlogic)) / 2
             + 32 * (1 + tanh((V(d5, vss) - half) / vlogic)) / 2;
        wcal = (1 + tanh((V(cal, vss) - half) / vlogic)) / 2;
        wen = (1 + tanh((V(cmp_en, vss) - half) / vlogic)) / 2;

        // Ib2 from the DAC, half an LSB lower with cal high
        code = bits - wcal / 2;
        ib2 = i0 * (1 + span * (code - 32) / 32);

        // photodiode pin: the log device sinks what the 2 pF of the photodiode lets through
        ilog = 10e-9 * limexp((V(iin, vss) - vin) / (n * $vt));
        I(iin, vss) <+ ilog;

        // stage input: the pin's current, or the cal source with cal high
        istage = wcal * ical + (1 - wcal) * (ilog + idark);
        r = istage / ib2;

        // lift and bend, each less its least-squares line over the fit's grid at code 32,
        // so that slope and i0 stay the fitted line's
        hsum = 0; ssum = 0; wsum = 0; wwsum = 0; whsum = 0; usum = 0; uusum = 0; ussum = 0;
        for (j = 0; j <= 30; j = j + 1) begin
            u = -2 + 0.1 * j;
            w = u + log(1e-6 / i0);
            s = pow(10, u / 2);
            hsum = hsum + 1 / (1 + pow(10, w));
            ssum = ssum + s;
            wsum = wsum + w;
            wwsum = wwsum + w * w;
            whsum = whsum + w / (1 + pow(10, w));
            usum = usum + u;
            uusum = uusum + u * u;
            ussum = ussum + u * s;
        end
        hb = (31 * whsum - wsum * hsum) / (31 * wwsum - wsum * wsum);
        ha = (hsum - hb * wsum) / 31;
        sb = (31 * ussum - usum * ssum) / (31 * uusum - usum * usum);
        sa = (ssum - sb * usum) / 31;
        shape = lift * (1 / (1 + r) - ha - hb * log(r))
              + bend * (sqrt(istage / 1e-6) - sa - sb * log(istage / 1e-6));

        // law; the comparator sees the line alone, so calibration holds
        // i0*(1 + span*(k - 0.5 - 32)/32) = ical*10^(-ith/slope) exactly
        law = slope * log(r) + (1 - wcal) * shape;

        // stages and normalizing loop as one pole
        I(loop) <+ V(loop) - law / iscale;
        I(loop) <+ ddt(tau_loop * V(loop));

        // output floor: smooth, never below zero
        x = V(loop) * iscale;
        if (x > 0)
            out = x + ifloor * ln(1 + exp(-x / ifloor));
        else
            out = ifloor * ln(1 + exp(x / ifloor));

        // output to the pin, or to the comparator with cal high
        I(vdd, iout) <+ (1 - wcal) * out;
        I(vdd, vss) <+ idd + wcal * out;

        // comparator against ith, through its own time constant
        target = wen * cmp_swing * V(vdd, vss) * (1 + tanh((wcal * x - ith) / cmp_width)) / 2;
        I(dec) <+ V(dec) - target;
        I(dec) <+ ddt(tau_cmp * V(dec));
        I(cmp, vss) <+ (V(cmp, vss) - V(dec)) / rcmp;
    end
endmodule

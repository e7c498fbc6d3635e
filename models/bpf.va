`include "disciplines.vams"
`include "constants.vams"

// one ota group: tanh pair of count units, one mirror pole of time constant n vt cm / (tail / 2)
`define pole_state(mirror, drive, tail, count) \
    I(mirror, VSS) <+ -(count) * (tail) * tanh((drive) / (2 * n * vt)); \
    I(mirror, VSS) <+ ((count) * (tail) / (2 * n * vt) + gfloor) * V(mirror, VSS); \
    I(mirror, VSS) <+ ddt((count) * cm * V(mirror, VSS));

module bpf_va(VDD, VSS, VIN, VCM, BP, LP, IREF, F0, F1, F2, F3, F4, F5, Q0, Q1, Q2, Q3);
    inout VDD, VSS, VIN, VCM, BP, LP, IREF, F0, F1, F2, F3, F4, F5, Q0, Q1, Q2, Q3;
    electrical VDD, VSS, VIN, VCM, BP, LP, IREF, F0, F1, F2, F3, F4, F5, Q0, Q1, Q2, Q3;
    electrical mirror_a, mirror_b, mirror_c, mirror_d;

    parameter real n = 1.356 from (1:3);
    parameter real c1 = 20e-12 from (0:inf);
    parameter real c2 = 40e-12 from (0:inf);
    parameter real cm = 1e-12 from [0:inf);
    parameter real gain = 1.0 from (0:inf);
    parameter real qgain = 1.0 from (0:inf);
    parameter real is = 1e-12 from (0:inf);
    parameter real gfloor = 1e-15 from (0:inf);

    real vt, half, iref, f0_code, q_code, tail, damping;

    analog begin
        vt = $vt;
        half = V(VDD, VSS) / 2;

        // codes, f5 and q3 the msb
        f0_code = (V(F0, VSS) > half) + 2 * (V(F1, VSS) > half) + 4 * (V(F2, VSS) > half)
                + 8 * (V(F3, VSS) > half) + 16 * (V(F4, VSS) > half) + 32 * (V(F5, VSS) > half);
        q_code = (V(Q0, VSS) > half) + 2 * (V(Q1, VSS) > half) + 4 * (V(Q2, VSS) > half)
               + 8 * (V(Q3, VSS) > half);

        // reference diode and tails
        iref = is * (limexp(V(IREF, VSS) / (n * vt)) - 1);
        I(IREF, VSS) <+ iref;
        tail = max(gain * iref * f0_code / 32, 0);
        damping = tail * (16 + qgain * q_code) / 16;

        // a on vin, d damps bp, two b units integrate bp onto lp, four c units feed lp back to bp
        `pole_state(mirror_a, V(VIN, VCM), tail, 1)
        `pole_state(mirror_d, V(VCM, BP), damping, 1)
        `pole_state(mirror_b, V(BP, VCM), tail, 2)
        `pole_state(mirror_c, V(VCM, LP), tail, 4)

        I(VSS, BP) <+ (tail / (2 * n * vt) + gfloor) * V(mirror_a, VSS);
        I(VSS, BP) <+ (damping / (2 * n * vt) + gfloor) * V(mirror_d, VSS);
        I(VSS, BP) <+ (4 * tail / (2 * n * vt) + gfloor) * V(mirror_c, VSS);
        I(VSS, LP) <+ (2 * tail / (2 * n * vt) + gfloor) * V(mirror_b, VSS);

        // integrating capacitors, c1 on bp and c2 on lp
        I(BP, VSS) <+ ddt(c1 * V(BP, VSS));
        I(LP, VSS) <+ ddt(c2 * V(LP, VSS));

        // a, b and c units draw twice their tail, d and dampbias twice the damping tail, bias four tails
        I(VDD, VSS) <+ 18 * tail + 4 * damping;
    end
endmodule

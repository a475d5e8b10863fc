// Inspilo behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Node A and the mid-rail Y follow the pins, so that the top level's wire loads and a bench's
// node sets reach them by the names they have on the transistors.
module inspilo_model(VDD, VSS, IIN, LPO, BPO, IREF, D0, D1, D2, D3, D4, A, Y);
    inout VDD, VSS, IIN, LPO, BPO, IREF, D0, D1, D2, D3, D4, A, Y;
    electrical VDD, VSS, IIN, LPO, BPO, IREF, D0, D1, D2, D3, D4, A, Y;
    // one pole node for each z copy
    electrical P1P, P1N, P1L, P2P, P2N;

    // Defaults are round design values; the model bench passes the fitted ones.

    // tdac: ISET over I(IREF) = base + sum of bit weights; the pedestals over I(IREF)
    parameter real base = 2.25;
    parameter real w0 = 0.0625;
    parameter real w1 = 0.125;
    parameter real w2 = 0.25;
    parameter real w3 = 0.5;
    parameter real w4 = 1.0;
    parameter real ped1 = 6.0;          // IB1, LPO pedestal
    parameter real ped2 = 4.0;          // IB2, BPO pedestal
    parameter real vref = 1.0;          // IREF pin: a diode-connected reference, its level
    parameter real rref = 50e3 from (0:inf);  // and its small-signal resistance
    parameter real vlogic = 0.05 from (0:inf);  // width of the code pins' logic threshold

    // exccii: ln Rx, Cx and each copy's gain and delay as quadratics in u = ln(ISET / iset_ref),
    // through the three codes that the block bench measures
    parameter real iset_ref = 3.25e-6 from (0:inf);
    parameter real lnrx1_0 = 8.6;
    parameter real lnrx1_1 = -0.8;
    parameter real lnrx1_2 = 0.0;
    parameter real lnrx2_0 = 8.4;
    parameter real lnrx2_1 = -0.8;
    parameter real lnrx2_2 = 0.0;
    parameter real cx1_0 = 0.0;         // x1 and x2 parallel capacitance, from Zx at 1 MHz
    parameter real cx1_1 = 0.0;
    parameter real cx1_2 = 0.0;
    parameter real cx2_0 = 0.0;
    parameter real cx2_1 = 0.0;
    parameter real cx2_2 = 0.0;
    parameter real g1p_0 = 1.0;
    parameter real g1p_1 = 0.0;
    parameter real g1p_2 = 0.0;
    parameter real t1p_0 = 0.0;
    parameter real t1p_1 = 0.0;
    parameter real t1p_2 = 0.0;
    parameter real g1n_0 = -1.0;
    parameter real g1n_1 = 0.0;
    parameter real g1n_2 = 0.0;
    parameter real t1n_0 = 0.0;
    parameter real t1n_1 = 0.0;
    parameter real t1n_2 = 0.0;
    parameter real g1l_0 = 1.0;
    parameter real g1l_1 = 0.0;
    parameter real g1l_2 = 0.0;
    parameter real t1l_0 = 0.0;
    parameter real t1l_1 = 0.0;
    parameter real t1l_2 = 0.0;
    parameter real g2p_0 = 0.9;
    parameter real g2p_1 = 0.0;
    parameter real g2p_2 = 0.0;
    parameter real t2p_0 = 0.0;
    parameter real t2p_1 = 0.0;
    parameter real t2p_2 = 0.0;
    parameter real g2n_0 = -1.0;
    parameter real g2n_1 = 0.0;
    parameter real g2n_2 = 0.0;
    parameter real t2n_0 = 0.0;
    parameter real t2n_1 = 0.0;
    parameter real t2n_2 = 0.0;

    // z terminals: output conductance and capacitance of each copy, at the node it feeds
    parameter real gz1p = 0.0;
    parameter real cz1p = 0.0;
    parameter real gz1n = 0.0;
    parameter real cz1n = 0.0;
    parameter real gz2n = 0.0;
    parameter real cz2n = 0.0;

    // cfilt
    parameter real c1 = 28.4e-12 from (0:inf);
    parameter real c2 = 28.4e-12 from (0:inf);

    // vmid: the divider ratio, its Thevenin resistance and its capacitance
    parameter real kmid = 0.45 from (0:1);
    parameter real rmid = 327e3 from (0:inf);
    parameter real cmid = 60e-12 from [0:inf);

    // pole nodes carry a current as a voltage, 1 V per uA, to keep them well above vntol
    parameter real scale = 1e6;

    real vsup, iref, d0, d1, d2, d3, d4, iset, u;
    real rx1, rx2, cx1, cx2, ix1, ix2;
    real g1p, t1p, g1n, t1n, g1l, t1l, g2p, t2p, g2n, t2n;

    analog begin
        vsup = V(VDD, VSS);

        // tdac: ISET = I(IREF) (base + sum of w_k d_k), the code pins switching at half the supply
        d0 = 0.5 * (1 + tanh((V(D0, VSS) - 0.5 * vsup) / vlogic));
        d1 = 0.5 * (1 + tanh((V(D1, VSS) - 0.5 * vsup) / vlogic));
        d2 = 0.5 * (1 + tanh((V(D2, VSS) - 0.5 * vsup) / vlogic));
        d3 = 0.5 * (1 + tanh((V(D3, VSS) - 0.5 * vsup) / vlogic));
        d4 = 0.5 * (1 + tanh((V(D4, VSS) - 0.5 * vsup) / vlogic));
        V(IREF, VSS) <+ vref + rref * I(IREF, VSS);
        iref = I(IREF, VSS);
        iset = iref * (base + w0 * d0 + w1 * d1 + w2 * d2 + w3 * d3 + w4 * d4);
        u = ln(max(iset, 1e-12) / iset_ref);

        // exccii: Rx and the copies at this ISET
        rx1 = exp(lnrx1_0 + lnrx1_1 * u + lnrx1_2 * u * u);
        rx2 = exp(lnrx2_0 + lnrx2_1 * u + lnrx2_2 * u * u);
        cx1 = cx1_0 + cx1_1 * u + cx1_2 * u * u;
        cx2 = cx2_0 + cx2_1 * u + cx2_2 * u * u;
        g1p = g1p_0 + g1p_1 * u + g1p_2 * u * u;
        t1p = t1p_0 + t1p_1 * u + t1p_2 * u * u;
        g1n = g1n_0 + g1n_1 * u + g1n_2 * u * u;
        t1n = t1n_0 + t1n_1 * u + t1n_2 * u * u;
        g1l = g1l_0 + g1l_1 * u + g1l_2 * u * u;
        t1l = t1l_0 + t1l_1 * u + t1l_2 * u * u;
        g2p = g2p_0 + g2p_1 * u + g2p_2 * u * u;
        t2p = t2p_0 + t2p_1 * u + t2p_2 * u * u;
        g2n = g2n_0 + g2n_1 * u + g2n_2 * u * u;
        t2n = t2n_0 + t2n_1 * u + t2n_2 * u * u;

        // x terminals: I_x = V(x, Y) / Rx + Cx dV(x, Y)/dt, and y draws nothing
        ix1 = V(A, Y) / rx1 + cx1 * ddt(V(A, Y));
        ix2 = V(IIN, Y) / rx2 + cx2 * ddt(V(IIN, Y));
        I(A, VSS) <+ ix1;
        I(IIN, VSS) <+ ix2;

        // one pole per copy: V(P) = scale I_x / (1 + s tau), so a copy draws G I_x / (1 + s tau)
        I(P1P, VSS) <+ V(P1P, VSS) - scale * ix1 + ddt(t1p * V(P1P, VSS));
        I(P1N, VSS) <+ V(P1N, VSS) - scale * ix1 + ddt(t1n * V(P1N, VSS));
        I(P1L, VSS) <+ V(P1L, VSS) - scale * ix1 + ddt(t1l * V(P1L, VSS));
        I(P2P, VSS) <+ V(P2P, VSS) - scale * ix2 + ddt(t2p * V(P2P, VSS));
        I(P2N, VSS) <+ V(P2N, VSS) - scale * ix2 + ddt(t2n * V(P2N, VSS));

        // z copies: z1+ draws from node B, z1- and z2- return to node A, each with its output's
        // conductance and capacitance
        I(IIN, VSS) <+ g1p * V(P1P, VSS) / scale + gz1p * V(IIN, Y) + cz1p * ddt(V(IIN, VSS));
        I(A, VSS) <+ g1n * V(P1N, VSS) / scale + gz1n * V(A, Y) + cz1n * ddt(V(A, VSS));
        I(A, VSS) <+ g2n * V(P2N, VSS) / scale + gz2n * V(A, Y) + cz2n * ddt(V(A, VSS));

        // filter capacitors
        I(A, VSS) <+ c1 * ddt(V(A, VSS));
        I(IIN, VSS) <+ c2 * ddt(V(IIN, VSS));

        // vmid divider
        I(VDD, Y) <+ V(VDD, Y) * kmid / rmid;
        I(Y, VSS) <+ V(Y, VSS) * (1 - kmid) / rmid + cmid * ddt(V(Y, VSS));

        // output mirrors source their pedestal plus the copy drawn from their input
        I(VDD, LPO) <+ ped1 * iref + g1l * V(P1L, VSS) / scale;
        I(VDD, BPO) <+ ped2 * iref + g2p * V(P2P, VSS) / scale;
    end
endmodule

// Timed charge model of the cunsc ladder: five switched-capacitor integrators on finite-gain, slewing OTAs.
`timescale 1ns / 1ps

module cunsc_ladder (
  input  logic clk,   // phase 1 while high, phase 2 while low
  input  real  vin,   // IN - AGND, sampled at the end of phase 2
  output real  vout   // OUT - AGND, held and valid in phase 2
);
  `include "cunsc_caps.svh"

  localparam int UNS = 0, NDI = 1, DNI = 2, DMP = 3;
  localparam int NA0 = 16;

  // ---- PARAMETERS (load_params) ----
  int    bdst [NBR], bsrc [NBR], bkind [NBR];
  real   cb [NBR];                    // branch capacitors, pF
  real   ci [1:5];                    // integrating capacitors, pF
  real   cl [1:10];                   // C_L of integrator k in phase p at 2k + p - 2, pF
  real   t_settle;                    // ns a phase leaves the OTA: high time less the early lead
  real   tau [1:10];                  // small-signal settling time constant, ns, same index as cl
  real   isrc [1:5], isnk [1:5];      // peak output currents, uA
  real   a0_level [NA0], a0_db [NA0]; // DC gain against output level (V from AGND)
  int    na0;

  // ---- STATE ----
  real vo [1:5];                      // OTA outputs
  real vx [1:5];                      // virtual grounds
  real vin_s;                         // IN as sampled at the end of phase 2

  // branches on each virtual ground in each phase, index 8 (2k + p - 2) + j, and their total with C_I
  int  conn [0:95];
  int  nconn [1:10];
  real cvg [1:10];

  // scratch of one phase
  real q [1:5], vt [1:5], vstart [1:5];
  real m [9], r [3], x [3];

  function automatic int at(int k, int p); return 2 * k + p - 2; endfunction
  function automatic bit active(int k, int p); return (k % 2 == 1) == (p == 1); endfunction

  // ---- OTA ----
  function automatic real gain(real v);
    real g;
    if (na0 < 2) return 1.0e12;
    g = a0_db[0];
    if (v >= a0_level[na0-1]) g = a0_db[na0-1];
    else
      for (int i = 0; i < na0 - 1; i++)
        if (v > a0_level[i] && v <= a0_level[i+1])
          g = a0_db[i] + (a0_db[i+1] - a0_db[i]) * (v - a0_level[i]) / (a0_level[i+1] - a0_level[i]);
    return 10.0 ** (g / 20.0);
  endfunction

  // slew at the peak current into C_L until the error is within the linear range, then settle exponentially
  function automatic real settle(int k, int p, real v0, real vf);
    real d, sr, vlin, tsl, tc, dir;
    tc = tau[at(k, p)];
    if (tc <= 0.0) return vf;
    d = vf - v0;
    dir = d > 0.0 ? 1.0 : -1.0;
    sr = (d > 0.0 ? isrc[k] : isnk[k]) / cl[at(k, p)] * 1.0e-3;   // uA / pF = V/us, here V/ns
    vlin = sr * tc;
    if (d * dir <= vlin) return vf - d * $exp(-t_settle / tc);
    tsl = (d * dir - vlin) / sr;
    if (tsl >= t_settle) return v0 + dir * sr * t_settle;
    return vf - dir * vlin * $exp(-(t_settle - tsl) / tc);
  endfunction

  // ---- CHARGE EQUATIONS ----
  // An OTA in feedback holds vx = -vo / A. The charge on a virtual ground, sum C (vx - other plate), is kept
  // through a phase; a switched branch that joins brings its right plate's charge from AGND.

  function automatic bit on_vg(int b, int p);
    return bkind[b] == UNS || active(bdst[b], p);
  endfunction

  // left plate of branch b in phase p (0: at AGND); DNI holds its source while its integrator holds
  function automatic real left(int b, int p);
    case (bkind[b])
      UNS: return vo[bsrc[b]];
      DNI: return active(bdst[b], p) ? 0.0 : (bsrc[b] == 0 ? vin_s : vo[bsrc[b]]);
      default: return active(bdst[b], p) ? vo[bsrc[b]] : 0.0;
    endcase
  endfunction

  task automatic connect();
    int kp;
    for (int k = 1; k <= 5; k++)
      for (int p = 1; p <= 2; p++) begin
        kp = at(k, p);
        nconn[kp] = 0;
        cvg[kp] = ci[k] + C_WIRE_VG;
        for (int b = 0; b < NBR; b++)
          if (bdst[b] == k && on_vg(b, p)) begin
            if (nconn[kp] == 8) $fatal(1, "cunsc_ladder: more than 8 branches on virtual ground %0d", k);
            conn[8*kp + nconn[kp]] = b;
            nconn[kp]++;
            cvg[kp] += cb[b];
          end
      end
  endtask

  // charge on virtual ground k with the branches of phase p, at the present state
  function automatic real charge(int k, int p);
    int kp = at(k, p), b;
    real s = (ci[k] + C_WIRE_VG) * vx[k] - ci[k] * vo[k];
    for (int j = 0; j < nconn[kp]; j++) begin
      b = conn[8*kp + j];
      s += cb[b] * (vx[k] - left(b, p));
    end
    return s;
  endfunction

  // right plates that join virtual ground k at the start of phase p, from AGND
  function automatic real joining(int k, int p);
    real s = 0.0;
    int pp = 3 - p;
    for (int b = 0; b < NBR; b++) if (bdst[b] == k && on_vg(b, p) && !on_vg(b, pp)) s -= cb[b] * left(b, pp);
    return s;
  endfunction

  // settled outputs vt of integrators k0, k1, k2 (0: unused) in phase p for the charges q, the other
  // outputs at vo; a second pass reads each gain at its settled level
  task automatic targets(input int k0, input int k1, input int k2, input int p);
    int ks [3];
    int n;
    real f, a, s;
    ks[0] = k0; ks[1] = k1; ks[2] = k2;
    n = k2 == 0 ? 2 : 3;
    for (int i = 0; i < n; i++) vt[ks[i]] = vo[ks[i]];
    for (int pass = 0; pass < 2; pass++) begin
      for (int i = 0; i < n; i++) begin
        int k, kp, b, j;
        k = ks[i];
        kp = at(k, p);
        for (j = 0; j < n; j++) m[3*i + j] = 0.0;
        a = gain(vt[k]);
        m[4*i] = -(cvg[kp] / a + ci[k]);
        r[i] = q[k];
        for (int c = 0; c < nconn[kp]; c++) begin
          b = conn[8*kp + c];
          j = -1;
          if (bkind[b] != DNI)
            for (int jj = 0; jj < n; jj++) if (ks[jj] == bsrc[b]) j = jj;
          if (j >= 0) m[3*i + j] -= cb[b];
          else r[i] += cb[b] * left(b, p);
        end
      end
      for (int c = 0; c < n; c++)
        for (int i = c + 1; i < n; i++) begin
          f = m[3*i + c] / m[4*c];
          for (int j = c; j < n; j++) m[3*i + j] -= f * m[3*c + j];
          r[i] -= f * r[c];
        end
      for (int i = n - 1; i >= 0; i--) begin
        s = r[i];
        for (int j = i + 1; j < n; j++) s -= m[3*i + j] * x[j];
        x[i] = s / m[4*i];
      end
      for (int i = 0; i < n; i++) vt[ks[i]] = x[i];
    end
  endtask

  // virtual ground k from its charge, once the outputs have moved
  function automatic real vg_from(int k, int p);
    int kp = at(k, p);
    real num = q[k] + ci[k] * vo[k];
    for (int j = 0; j < nconn[kp]; j++) num += cb[conn[8*kp + j]] * left(conn[8*kp + j], p);
    return num / cvg[kp];
  endfunction

  // One phase: the holding integrators keep their charge without their switched branches, then the
  // integrating ones take the charge of the last phase plus the branches that join. Each OTA then moves
  // from where it was for the time the phase leaves.
  task automatic phase(input int p);
    int h0, h1, h2, i0, i1, i2;
    if (p == 1) begin h0 = 2; h1 = 4; h2 = 0; i0 = 1; i1 = 3; i2 = 5; end
    else        begin h0 = 1; h1 = 3; h2 = 5; i0 = 2; i1 = 4; i2 = 0; end
    for (int k = 1; k <= 5; k++) begin
      vstart[k] = vo[k];
      q[k] = active(k, p) ? charge(k, 3 - p) + joining(k, p) : charge(k, p);
    end

    targets(h0, h1, h2, p);
    for (int k = 1; k <= 5; k++) if (!active(k, p)) vo[k] = settle(k, p, vstart[k], vt[k]);
    targets(i0, i1, i2, p);
    for (int k = 1; k <= 5; k++) if (active(k, p)) vo[k] = settle(k, p, vstart[k], vt[k]);
    for (int k = 1; k <= 5; k++) vx[k] = vg_from(k, p);
  endtask

  // ---- CLOCK ----
  always @(negedge clk) phase(1);
  always @(posedge clk) begin
    phase(2);
    vout = vo[5];
    vin_s = vin;
  end

  // ---- PARAMETER FILE ----
  // One "key value..." a line, '#' starts a comment:
  //   t_settle NS | tau K NS_P1 NS_P2 | isrc K UA | isnk K UA | a0 LEVEL_V DB | ci K PF | cb BRANCH PF
  // What a file leaves out stays ideal: infinite gain and current, no settling time.
  task load_params(input string path);
    int fd, n, k, want;
    string key, name, line;
    real v1, v2, beta;
    for (int b = 0; b < NBR; b++) ladder_branch(b, bdst[b], bsrc[b], bkind[b], cb[b], name);
    ci[1] = C_CI1; ci[2] = C_CI2; ci[3] = C_CI3; ci[4] = C_CI4; ci[5] = C_CI5;
    for (k = 1; k <= 5; k++) begin
      ladder_load(k, 1, cl[at(k, 1)], beta);
      ladder_load(k, 2, cl[at(k, 2)], beta);
      tau[at(k, 1)] = 0.0; tau[at(k, 2)] = 0.0;
      isrc[k] = 1.0e12; isnk[k] = 1.0e12;
    end
    t_settle = 1.0e6; na0 = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cunsc_ladder: cannot read %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s", key);
      if (key == "t_settle") begin want = 2; n = $sscanf(line, "%s %f", key, t_settle); end
      else if (key == "tau") begin
        want = 4; n = $sscanf(line, "%s %d %f %f", key, k, v1, v2);
        if (n == want && k >= 1 && k <= 5) begin tau[at(k, 1)] = v1; tau[at(k, 2)] = v2; end else n = 0;
      end
      else if (key == "isrc") begin
        want = 3; n = $sscanf(line, "%s %d %f", key, k, v1);
        if (n == want && k >= 1 && k <= 5 && v1 > 0.0) isrc[k] = v1; else n = 0;
      end
      else if (key == "isnk") begin
        want = 3; n = $sscanf(line, "%s %d %f", key, k, v1);
        if (n == want && k >= 1 && k <= 5 && v1 > 0.0) isnk[k] = v1; else n = 0;
      end
      else if (key == "a0") begin
        want = 3; n = $sscanf(line, "%s %f %f", key, v1, v2);
        if (na0 >= NA0) $fatal(1, "cunsc_ladder: more than %0d a0 levels", NA0);
        if (na0 > 0 && v1 <= a0_level[na0-1]) $fatal(1, "cunsc_ladder: a0 levels must rise: %s", line);
        a0_level[na0] = v1; a0_db[na0] = v2; na0++;
      end
      else if (key == "ci") begin
        want = 3; n = $sscanf(line, "%s %d %f", key, k, v1);
        if (n == want && k >= 1 && k <= 5 && v1 > 0.0) ci[k] = v1; else n = 0;
      end
      else if (key == "cb") begin
        want = 3; n = $sscanf(line, "%s %d %f", key, k, v1);
        if (n == want && k >= 0 && k < NBR && v1 > 0.0) cb[k] = v1; else n = 0;
      end
      else $fatal(1, "cunsc_ladder: unknown line in %s: %s", path, line);
      if (n != want) $fatal(1, "cunsc_ladder: garbled line in %s: %s", path, line);
    end
    $fclose(fd);
    if (na0 == 1) $fatal(1, "cunsc_ladder: one a0 level in %s, two or none needed", path);
    connect();
    for (k = 1; k <= 5; k++) begin vo[k] = 0.0; vx[k] = 0.0; end
    vout = 0.0;
    vin_s = 0.0;
  endtask

endmodule

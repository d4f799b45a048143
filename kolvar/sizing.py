"""Kolvar sizing: M1's width and current density, Cex, Lg, Ls, Ld and the output tap.

Run from the project root:  python3 -m kolvar.sizing
It writes doc/sizing/sizing.csv and doc/sizing/sizing.png and prints the values that the
netlists (spice/kolvar_core.spice, spice/kolvar_band.spice, spice/kolvar.spice) carry beside the
values derived here.

Method (the architecture, Design budgets; Lee and Wong, CMOS RF Integrated Circuits at 5 GHz and
Beyond, section IV; the Stanford course report Design of a CMOS Low-Noise Amplifier, sections 3.2,
3.3, 4.4 and appendix A):

1. Device data. ngspice op points of nfet_01v8 (L = 0.15 um, 2 um fingers) at tt, 27 C, swept in
   Vgs at Vds = 0.9 V (M1's Vds under the cascode) and at Vds = 0 (for gd0): Id, gm, gds, the
   intrinsic Cgs, Cgd, Cgb and the overlap capacitances, all per um of width.
2. Noise factor. The added gate-source capacitor fixes Ct = Cgs + Cex from the input Q alone,
   Qin = 1 / (2 w0 Ct Rs), so the width sets only the current density (gm/Id and alpha = gm/gd0)
   at the trimmed current. For each width W and Qin:
       F = 1 + (R_Lg + R_Ls + Rg') / Rs + |Rs + j w0 Lg|^2 / (Rs Rbig)
             + (gamma / alpha) chi Rs w0^2 Ct^2 / gm
       chi = 1 + 2 |c| k Q_L sqrt(delta alpha^2 / (5 gamma))
               + k^2 (delta alpha^2 / (5 gamma)) (1 + Q_L^2)
   with Q_L = 1 / (w0 Rs Ct) = 2 Qin (the course report's definition), k = Cgs / Ct (the induced
   gate noise flows in the intrinsic Cgs only, the added capacitor carries none), R_Lg + R_Ls the
   loss of the loop inductance at Q = 10, and Rg' = Rsh Wf / (12 nf L) (Cgs / Ct)^2 the gate
   resistance seen at G (R15). gamma/alpha is taken from the model itself: the drain-current
   noise at 2 GHz of an ngspice .noise run, S_id = 4 k T (gamma/alpha) gm (it includes the kit's
   flicker noise, which is not small at 2 GHz); alpha = gm/gd0 (clipped at 1: DIBL lifts it above
   1 at Vds = 0.9 V), delta = 2 gamma and |c| = 0.395 (long-channel values) in chi.
3. Input network. With W and Cex chosen, a small ngspice AC run of the input stage (M1, M2, Cex,
   Cblk, ideal Ls) gives the effective series capacitance and the real part; Lg tunes the loop to
   resonance, Ls sets Re(Zin) = Rs with the loss of Lg and Ls.
4. Output network. A current gm vgs into the tank (Ld at Q = 10, M2's drain capacitance, the band
   bank, the tap C1 into 50 ohm with C2 + R2 and Rmu + Cmu at OUT); the input loop's transfer
   vgs / vs multiplies it. For each Ld and C1 the bank capacitance that puts the S21 peak at
   2.0 GHz is found; the pair with loaded tank Q near 1.5, band-edge droop <= 0.3 dB and the
   gain budget met is kept. The tank then sits above 2.0 GHz by the input network's pull.

The script fails (non-zero exit) when ngspice fails or prints nothing.
"""
import csv
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from kolvar.ngspice import SPICEINIT

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTDIR = os.path.join(ROOT, 'doc', 'sizing')

# --- design constants (the architecture, Design budgets) ------------------------------------------
F0 = 2.0e9                 # band centre
W0 = 2 * np.pi * F0
RS = 50.0                  # source and load
QIND = 10.0                # off-core inductors: Q = 10 at 2 GHz, R = w0 L / 10
I_TRIM = 4.0e-3            # M1 current at the tt trim (core current target 4 to 5 mA, trimmed low end)
VDS1 = 0.9                 # M1's drain-source voltage under the cascode
WF = 2.0                   # finger width, um (R15: about 2 um or less)
LG_UM = 0.15               # gate length, um
RSH_POLY = 48.2            # poly sheet resistance, ohm/sq (Magic's rules)
RBIG = 100e3               # bias feed resistor (>= 50 kOhm, R12)
CBLK = 5.0e-12             # input DC block
DELTA_OVER_GAMMA, CMAG = 2.0, 0.395
QIN_SET = (0.8, 0.9, 1.0)  # the Qin window of the budgets
QL_TARGET = 1.5            # loaded tank Q
QIN_KEEP = 0.95            # kept input Q: the noise falls towards Qin = 1.0, the window's top; a
                           # little below it keeps S11 <= -10 dB at ff, where Ct and Rin are low (R12)
# output network elements that the tap analysis holds fixed (kolvar_core.spice)
C2, R2 = 0.20e-12, 101.0   # high-frequency stability loss: R2 in series with C2 at OUT
RMU, CMU = 1.30e3, 10e-12  # low-frequency stability loss: Rmu in series with Cmu at OUT
RON_UNIT = 33.0            # bank switch on-resistance per unit (24 um nfet)
C_WIRE_D, C_WIRE_O = 40e-15, 30e-15


def header():
    """The tt model header: $SIGNOFF_HEADER when the sign-off runs this, else the kit's tt files."""
    p = os.environ.get('SIGNOFF_HEADER')
    if p and os.path.exists(p):
        return '.include %s\n' % p
    pdk = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A', 'libs.tech', 'combined')
    if not os.path.isdir(pdk):
        sys.exit('sizing: no model header ($SIGNOFF_HEADER) and no kit under $PDK_ROOT')
    inc = ['continuous/parameters_fet_tt.spice', 'continuous/parameters_res_nom.spice',
           'continuous/parameters_cap_nom.spice', 'continuous/models_global.spice',
           'continuous/models_fet.spice', 'continuous/models_resistors.spice',
           'continuous/models_capacitors.spice', 'corners/tt.spice',
           'corners/tt/specialized_cells.spice']
    txt = '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n'
    txt += ''.join('.include %s\n' % os.path.join(pdk, f) for f in inc)
    return txt + '.temp 27\n'


def ngspice(deck, outputs, workdir):
    """Run one deck (one thread) and return the columns of each wrdata file it writes."""
    fn = os.path.join(workdir, 'deck.sp')
    with open(fn, 'w') as f:
        f.write(deck)
    env = dict(os.environ)
    if not env.get('SPICE_USERINIT_DIR'):      # one thread, the kit's compatibility mode
        with open(os.path.join(workdir, '.spiceinit'), 'w') as f:
            f.write(SPICEINIT)
        env['SPICE_USERINIT_DIR'] = workdir
    r = subprocess.run(['ngspice', '-b', fn], cwd=workdir, env=env, capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        sys.stderr.write(r.stdout[-3000:] + r.stderr[-3000:])
        sys.exit('sizing: ngspice failed (exit %d) or printed nothing' % r.returncode)
    res = []
    for o in outputs:
        p = os.path.join(workdir, o)
        if not os.path.exists(p) or os.path.getsize(p) == 0:
            sys.stderr.write(r.stdout[-3000:])
            sys.exit('sizing: ngspice wrote no %s' % o)
        res.append(np.loadtxt(p, ndmin=2))
    return res


# --- 1. device data ------------------------------------------------------------------------------
def characterise(workdir):
    w = 100.0
    nf = int(w / WF)
    m = '@m.xa.msky130_fd_pr__nfet_01v8[%s]'
    par = ['id', 'gm', 'gds', 'cgs', 'cgd', 'cgb', 'cgso', 'cgdo', 'cdd']
    deck = '* nfet_01v8 characterisation for kolvar.sizing\n' + header() + '''
.option num_threads=1
VD d 0 %g
VZ z 0 0
VG g 0 0.6
XA d g 0 0 sky130_fd_pr__nfet_01v8 w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g
XB z g 0 0 sky130_fd_pr__nfet_01v8 w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g
%s
.save @m.xb.msky130_fd_pr__nfet_01v8[gds]
.control
set num_threads=1
dc VG 0.40 1.10 0.005
wrdata char.txt %s @m.xb.msky130_fd_pr__nfet_01v8[gds]
.endc
.end
''' % (VDS1, w, LG_UM, nf, 0.145 * w, 0.145 * w, 0.29 * nf, 0.29 * nf,
       w, LG_UM, nf, 0.145 * w, 0.145 * w, 0.29 * nf, 0.29 * nf,
       '\n'.join('.save ' + m % p for p in par), ' '.join(m % p for p in par))
    (d,) = ngspice(deck, ['char.txt'], workdir)
    vgs = d[:, 0]
    # drain current noise at 2 GHz (thermal and flicker, as the model has them) at a few biases:
    # the drain is returned through a noiseless 1 ohm, so S_id = onoise^2 / (1 ohm)^2
    vgn = np.round(np.arange(0.66, 1.001, 0.04), 3)
    deck = '* nfet_01v8 drain noise for kolvar.sizing\n' + header() + '''
.option num_threads=1
VD dm 0 %g
RM dm d 1 noisy=0
VG g 0 0.8 ac 1
XA d g 0 0 sky130_fd_pr__nfet_01v8 w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g
.control
set num_threads=1
%s
.endc
.end
''' % (VDS1, w, LG_UM, nf, 0.145 * w, 0.145 * w, 0.29 * nf, 0.29 * nf,
       '\n'.join('alter VG dc=%g\nnoise v(d,dm) VG lin 1 2e9 2e9\nsetplot noise%d\n'
                 'wrdata nz%d.txt onoise_spectrum' % (v, 2 * i + 1, i) for i, v in enumerate(vgn)))
    dn = np.vstack(ngspice(deck, ['nz%d.txt' % i for i in range(len(vgn))], workdir))
    k_t = 1.380649e-23 * 300.15
    gm_n = np.interp(vgn, vgs, d[:, 3])                 # gm at the noise biases (whole device)
    gamma_eff = dn[:, 1] ** 2 / (4 * k_t * gm_n)         # S_id = 4 k T gamma_eff gm
    col = {p: d[:, 2 * i + 1] / w for i, p in enumerate(par)}   # per um of width
    col['gd0'] = d[:, 2 * len(par) + 1] / w
    col['vgs'] = vgs
    col['gamma_eff'] = np.interp(vgs, vgn, gamma_eff)
    return col


def device_at(ch, jd):
    """Device quantities per um at drain current density jd (A/um), interpolated in Id."""
    idw = ch['id']
    ok = np.where(np.diff(idw) > 0)[0]
    x = idw[ok]
    out = {}
    for k in ('vgs', 'gm', 'gds', 'cgs', 'cgd', 'cgb', 'cgso', 'cgdo', 'cdd', 'gd0', 'gamma_eff'):
        out[k] = np.interp(jd, x, ch[k][ok])
    return out


def noise_factor(ch, w_um, qin, lg_extra=0.0):
    """Noise factor terms at I_TRIM for width w_um and input Q qin (see the module text)."""
    d = device_at(ch, I_TRIM / w_um)
    gm = d['gm'] * w_um
    alpha = min(d['gm'] / d['gd0'], 1.0)   # DIBL lifts gm/gd0 above 1 at Vds = 0.9; clipped
    g_over_a = d['gamma_eff']              # gamma/alpha from the model's own drain noise
    cgs_i = abs(d['cgs']) * w_um                       # intrinsic: carries the induced gate noise
    cgs_t = cgs_i + d['cgso'] * w_um
    cgd_t = (abs(d['cgd']) + d['cgdo']) * w_um
    cdev = cgs_t + abs(d['cgb']) * w_um + 2 * cgd_t    # Miller gain of M1's Cgd near 1 (cascode)
    ct = 1 / (2 * W0 * RS * qin)
    cex = ct - cdev
    k = cgs_i / ct
    ql = 1 / (W0 * RS * ct)
    r = DELTA_OVER_GAMMA * alpha ** 2 / 5
    chi = 1 + 2 * CMAG * k * ql * np.sqrt(r) + k ** 2 * r * (1 + ql ** 2)
    f_dev = g_over_a * chi * RS * W0 ** 2 * ct ** 2 / gm
    # loop inductance resonating Ct in series with Cblk at w0
    ltot = (1 / (W0 * ct) + 1 / (W0 * CBLK)) / W0
    ls = (RS - W0 * ltot / QIND) * ct / gm              # Re(Zin) = gm Ls / Ct + loss = Rs
    lg = ltot - ls + lg_extra
    f_loss = (W0 * ltot / QIND) / RS
    nfing = max(1, int(round(w_um / WF)))
    rg = RSH_POLY * WF / (12 * nfing * LG_UM) * (cgs_t / ct) ** 2
    f_rg = rg / RS
    f_big = abs(RS + 1j * W0 * lg) ** 2 / (RS * RBIG)
    F = 1 + f_dev + f_loss + f_rg + f_big
    return dict(w_um=w_um, qin=qin, jd_ua_um=I_TRIM / w_um * 1e6, vgs=d['vgs'], gm_ms=gm * 1e3,
                gm_id=gm / I_TRIM, alpha=alpha, gamma_eff=g_over_a, cgs_ff=cgs_t * 1e15, cdev_ff=cdev * 1e15,
                ct_ff=ct * 1e15, cex_ff=cex * 1e15, ls_nh=ls * 1e9, lg_nh=lg * 1e9, rg_ohm=rg,
                f_dev=f_dev, f_loss=f_loss, f_rg=f_rg, f_big=f_big, nf_db=10 * np.log10(F))


# --- 3. input network by an AC run of the input stage ---------------------------------------------
def input_network(ch, w_um, cex, workdir, ls0):
    d = device_at(ch, I_TRIM / w_um)
    nf = int(round(w_um / WF))
    def zin(ls):
        deck = '* kolvar input stage for kolvar.sizing\n' + header() + '''
.option num_threads=1
VDD vdd 0 1.8
VB vb 0 %.6f
RB vb g1 %g
VP gin 0 dc 0 ac 1
CBLK gin g1 %g
CEX g1 s %g
LS s 0 %g
XM1 x g1 s 0 sky130_fd_pr__nfet_01v8 w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g
XM2 d vdd x 0 sky130_fd_pr__nfet_01v8 w=%g l=%g nf=%d ad=%g as=1 pd=%g ps=1
VDD2 vdd d 0
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8[id]
ac lin 3 1.9e9 2.1e9
let z = -1/i(VP)
wrdata zin.txt z
alter VP ac=0
alter VDD2 ac=1
ac lin 1 2e9 2e9
let cd = -imag(i(VDD2))/(2*pi*2e9)
wrdata cd.txt cd
.endc
.end
''' % (d['vgs'], RBIG, CBLK, cex, ls, w_um, LG_UM, nf, 0.145 * w_um, 0.145 * w_um, 0.29 * nf,
       0.29 * nf, w_um, LG_UM, nf, 0.145 * w_um, 0.29 * nf)
        z, cd = ngspice(deck, ['zin.txt', 'cd.txt'], workdir)
        f = z[:, 0]
        Z = z[:, 1] + 1j * z[:, 2]
        return f, Z, abs(cd[0, 1])
    def solve(f, Z, ls):
        # series capacitance of the stage at 2.0 GHz from X = w Ls - 1 / (w C)
        x = np.interp(F0, f, Z.imag)
        ceff = 1 / (W0 * (W0 * ls - x))
        lg = 1 / (W0 ** 2 * ceff) - ls                   # loop resonance at 2.0 GHz
        return ceff, lg, np.interp(F0, f, Z.real)
    ls = ls0
    for _ in range(4):
        f, Z, cdrain = zin(ls)
        ceff, lg, rin = solve(f, Z, ls)
        r_loss = W0 * (lg + ls) / QIND
        ls_new = ls * (RS - r_loss) / max(rin, 1e-3)     # Re(Zin) = gm Ls / Ct, linear in Ls
        done = abs(ls_new - ls) < 0.005e-9
        ls = ls_new
        if done:
            break
    f, Z, cdrain = zin(ls)
    ceff, lg, rin = solve(f, Z, ls)
    ct_eff = 1 / (1 / ceff - 1 / CBLK)
    return dict(ls=ls, lg=lg, ct_eff=ct_eff, rin=rin, cdrain=cdrain,
                qin=1 / (2 * W0 * RS * ct_eff))


# --- 4. output network ----------------------------------------------------------------------------
def par(*z):
    return 1 / sum(1 / x for x in z)


def s21_model(f, inp, ld, c1, cbank, cdrain, gm):
    """Transducer gain model: input series loop times the tank and tap (both with losses)."""
    w = 2 * np.pi * f
    lg, ls, ct = inp['lg'], inp['ls'], inp['ct_eff']
    zloop = (RS + inp['rin'] + W0 * (lg + ls) / QIND + 1j * w * (lg + ls)
             + 1 / (1j * w * ct) + 1 / (1j * w * CBLK))
    vgs = 1 / (1j * w * ct * zloop)                    # per volt of source EMF
    zl = 1j * w * ld + W0 * ld / QIND
    ron = RON_UNIT * 0.18e-12 / max(cbank, 1e-15)
    zb = ron + 1 / (1j * w * cbank)
    zo_load = par(RS + 0j, 1 / (1j * w * C_WIRE_O), R2 + 1 / (1j * w * C2), RMU + 1 / (1j * w * CMU))
    ztap = 1 / (1j * w * c1) + zo_load
    zd = par(zl, 1 / (1j * w * (cdrain + C_WIRE_D)), zb, ztap)
    vout = gm * vgs * zd * zo_load / ztap
    return 4 * abs(vout) ** 2, zd, zl, ztap              # transducer gain |2 vout / vs|^2


def output_network(inp, gm):
    f = np.linspace(1.5e9, 2.5e9, 401)
    band = (f >= 1.83e9) & (f <= 2.17e9)
    rows = []
    for ld in np.arange(2.6e-9, 4.21e-9, 0.1e-9):
        for c1 in np.arange(1.2e-12, 2.61e-12, 0.1e-12):
            lo, hi = 0.01e-12, 4e-12
            ok = False
            for _ in range(40):                          # bisection: S21 peak at 2.0 GHz
                cb = 0.5 * (lo + hi)
                g = s21_model(f, inp, ld, c1, cb, inp['cdrain'], gm)[0]
                fp = f[np.argmax(g)]
                if fp > F0:
                    lo = cb
                else:
                    hi = cb
                ok = True
            g, zd, zl, ztap = s21_model(f, inp, ld, c1, cb, inp['cdrain'], gm)
            gdb = 10 * np.log10(g)
            g2 = np.interp(F0, f, gdb)
            droop = g2 - gdb[band].min()
            # tank resonance (Im Y_D = 0) and loaded Q = Rp / (w_t Ld)
            y = 1 / zd
            k = np.where(np.diff(np.sign(y.imag)) > 0)[0]
            if not ok or len(k) == 0:
                ft = float('nan')
                ql = float('nan')
            else:
                ft = f[k[0]]
                ql = (1 / np.interp(ft, f, y.real)) / (2 * np.pi * ft * ld)
            rows.append(dict(ld_nh=ld * 1e9, c1_pf=c1 * 1e12, cbank_pf=cb * 1e12,
                             tank_ghz=ft / 1e9, ql=ql, s21_2g_db=g2, droop_db=droop))
    return rows


def bank_range(inp, gm, ld, c1):
    """Bank capacitance between the codes that put the S21 peak at 2.0 GHz x 1.09 and / 1.09."""
    f = np.linspace(1.4e9, 2.8e9, 561)
    def cb_for(fpk):
        lo, hi = 0.0005e-12, 6e-12
        for _ in range(40):
            cb = 0.5 * (lo + hi)
            g = s21_model(f, inp, ld, c1, cb, inp['cdrain'], gm)[0]
            if f[np.argmax(g)] > fpk:
                lo = cb
            else:
                hi = cb
        return cb
    return cb_for(F0 / 1.09) - cb_for(F0 * 1.09)


def netlist_values():
    """The values the netlists carry, read from them (so that the print shows both)."""
    import re
    v = {}
    try:
        core = open(os.path.join(ROOT, 'spice', 'kolvar_core.spice')).read()
        top = open(os.path.join(ROOT, 'spice', 'kolvar.spice')).read()
        band = open(os.path.join(ROOT, 'spice', 'kolvar_band.spice')).read()
    except OSError:
        return v
    m = re.search(r'(?m)^XM1 .* w=(\S+) .*nf=(\d+)', core)
    if m:
        v['M1 W (um)'], v['M1 nf'] = float(m.group(1)), int(m.group(2))
    def mim(text, name):
        m = re.search(r'(?m)^%s .*cap_mim_m3_1 w=(\S+) l=(\S+)' % name, text)
        return 2e-15 * (float(m.group(1)) + 0.15) * (float(m.group(2)) + 0.15) if m else None
    for key, name in (('Cex (pF)', 'XCEX'), ('C1 (pF)', 'XC1'), ('C2 (pF)', 'XC2')):
        c = mim(core, name)
        if c:
            v[key] = c * 1e12
    c = mim(band, 'XC0A')
    if c:
        v['bank unit (pF)'] = c * 1e12
    for key, name in (('Lg (nH)', 'XLg'), ('Ls (nH)', 'XLs'), ('Ld (nH)', 'XLd')):
        m = re.search(r'(?m)^%s .* L=(\S+)n' % name, top)
        if m:
            v[key] = float(m.group(1))
    m = re.search(r'(?m)^RGATE \S+ \S+ (\S+)', top)
    if m:
        v['RGATE (ohm)'] = float(m.group(1))
    return v


def main():
    os.makedirs(OUTDIR, exist_ok=True)
    work = tempfile.mkdtemp(prefix='kolvar_sizing_')
    try:
        ch = characterise(work)
        # 2. the sweep of width and input Q against the noise factor
        widths = np.arange(100, 601, 16.0)
        qins = np.round(np.arange(0.70, 1.201, 0.05), 2)
        rows = []
        for q in qins:
            for w in widths:
                r = noise_factor(ch, w, q)
                if r['cex_ff'] > 50:                      # Cex must stay a real capacitor
                    rows.append(r)
        keys = list(rows[0].keys())
        with open(os.path.join(OUTDIR, 'sizing.csv'), 'w', newline='') as f:
            f.write('# generated by kolvar/sizing.py (python3 -m kolvar.sizing): noise-factor sweep of\n'
                    '# M1 width and input Q at %.1f mA, tt, 27 C; see the module text for the expression\n'
                    % (I_TRIM * 1e3))
            wr = csv.DictWriter(f, fieldnames=keys)
            wr.writeheader()
            for r in rows:
                wr.writerow({k: ('%.5g' % r[k]) for k in keys})
        # the optimum within the Qin window
        inwin = [r for r in rows if min(QIN_SET) - 1e-9 <= r['qin'] <= max(QIN_SET) + 1e-9]
        best = min(inwin, key=lambda r: r['nf_db'])
        # the optimum is flat in width: keep the narrowest width within 0.05 dB of it (less area,
        # less drain and gate capacitance, higher current density):
        best_k = min((r for r in rows if abs(r['qin'] - QIN_KEEP) < 1e-9), key=lambda r: r['nf_db'])
        near = [r for r in rows if abs(r['qin'] - QIN_KEEP) < 1e-9 and r['nf_db'] <= best_k['nf_db'] + 0.05]
        pick = min(near, key=lambda r: r['w_um'])
        w_pick = 2 * WF * round(pick['w_um'] / (2 * WF))   # even number of 2 um fingers
        dsn = noise_factor(ch, w_pick, pick['qin'])
        cex = dsn['cex_ff'] * 1e-15
        # 3. input network
        # the AC run measures the stage's real input capacitance (the Miller part of Cgd is less
        # than the 2 Cgd assumed above): Cex is corrected until Ct meets the chosen Qin
        ct_target = 1 / (2 * W0 * RS * pick['qin'])
        ls0 = dsn['ls_nh'] * 1e-9
        for _ in range(4):
            inp = input_network(ch, w_pick, cex, work, ls0)
            err = ct_target - inp['ct_eff']
            ls0 = inp['ls']
            if abs(err) < 5e-15:
                break
            cex += err
        # 4. output network
        gm = dsn['gm_ms'] * 1e-3
        outs = output_network(inp, gm)
        good = [o for o in outs if np.isfinite(o['ql']) and o['droop_db'] <= 0.30]
        pool = good if good else outs
        opt = min(pool, key=lambda o: (abs(o['ql'] - QL_TARGET), -o['s21_2g_db']))
        # bank: the effective capacitance that moves the S21 peak to 2.0 GHz x 1.09 and / 1.09 (the
        # band range), split into 7 binary units; a unit's switch adds its off capacitance in series
        unit_eff = bank_range(inp, gm, opt['ld_nh'] * 1e-9, opt['c1_pf'] * 1e-12) / 7
        coff = 11e-15                                        # 24 um switch, drain held at VDD
        # Cu^2 / (Cu + Coff) = unit_eff
        cu = 0.5 * (unit_eff + np.sqrt(unit_eff ** 2 + 4 * unit_eff * coff))
        gt = 200 * (gm * pick['qin']) ** 2 * opt['ql'] * W0 * opt['ld_nh'] * 1e-9 * (1 - opt['ql'] / 10)
        # 5. the plot
        try:
            import matplotlib
            matplotlib.use('Agg')
            import matplotlib.pyplot as plt
            fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
            for q in QIN_SET:
                rr = [r for r in rows if abs(r['qin'] - q) < 1e-9]
                ax[0].plot([r['w_um'] for r in rr], [r['nf_db'] for r in rr], label='Qin = %.1f' % q)
            ax[0].plot([w_pick], [dsn['nf_db']], 'ko', label='kept')
            ax[0].set_xlabel('M1 width (um), %.1f mA' % (I_TRIM * 1e3))
            ax[0].set_ylabel('NF, noise-factor expression (dB)')
            ax[0].grid(True, alpha=0.3)
            ax[0].legend(fontsize=7)
            rr = [r for r in rows if abs(r['qin'] - pick['qin']) < 1e-9]
            ax[1].plot([r['w_um'] for r in rr], [r['gm_id'] for r in rr], 'b-')
            ax[1].set_xlabel('M1 width (um)')
            ax[1].set_ylabel('gm/Id (1/V)', color='b')
            a2 = ax[1].twinx()
            a2.plot([r['w_um'] for r in rr], [r['gamma_eff'] for r in rr], 'r-')
            a2.set_ylabel('gamma/alpha (model drain noise)', color='r')
            ax[1].grid(True, alpha=0.3)
            fig.suptitle('Kolvar sizing sweep, tt 27 C (generated by: python3 -m kolvar.sizing)', fontsize=9)
            fig.tight_layout()
            fig.savefig(os.path.join(OUTDIR, 'sizing.png'))
        except ImportError:
            sys.exit('sizing: matplotlib is needed for doc/sizing/sizing.png')
        # 6. print
        nl = netlist_values()
        print('kolvar sizing (tt, 27 C, M1 at %.1f mA; gamma/alpha from the model drain noise,'
          ' delta = 2 gamma, |c| = %.3f)' % (I_TRIM * 1e3, CMAG))
        print('noise optimum in Qin %.1f..%.1f: Qin = %.2f, W = %.0f um (NF %.2f dB); kept Qin = %.2f,'
              ' W = %.0f um (narrowest within 0.05 dB of its optimum)'
              % (min(QIN_SET), max(QIN_SET), best['qin'], best['w_um'], best['nf_db'], QIN_KEEP, w_pick))
        print('  Jd %.1f uA/um, gm/Id %.1f /V, gm %.1f mS, alpha %.2f, gamma/alpha %.2f, Cgs %.0f fF,'
              ' device C at g %.0f fF' % (dsn['jd_ua_um'], dsn['gm_id'], dsn['gm_ms'], dsn['alpha'],
                                          dsn['gamma_eff'], dsn['cgs_ff'], dsn['cdev_ff']))
        print('  NF terms: device %.3f, Lg+Ls loss %.3f, Rg %.4f, Rbig %.4f -> %.2f dB'
              % (dsn['f_dev'], dsn['f_loss'], dsn['f_rg'], dsn['f_big'], dsn['nf_db']))
        print('input: AC run of the stage gives Ct %.0f fF (Qin %.2f), Rin %.1f ohm, drain C %.0f fF'
              % (inp['ct_eff'] * 1e15, inp['qin'], inp['rin'], inp['cdrain'] * 1e15))
        print('output: Ld %.1f nH, C1 %.1f pF, bank at mid-code %.2f pF, tank %.2f GHz, Q_L %.2f,'
              ' droop %.2f dB; gain budget 200 (gm Qin)^2 Q_L w Ld (1 - Q_L/10) = %.1f'
              % (opt['ld_nh'], opt['c1_pf'], opt['cbank_pf'], opt['tank_ghz'], opt['ql'],
                 opt['droop_db'], gt))
        derived = {'M1 W (um)': w_pick, 'M1 nf': int(w_pick / WF), 'Cex (pF)': cex * 1e12,
                   'Lg (nH)': inp['lg'] * 1e9, 'Ls (nH)': inp['ls'] * 1e9, 'Ld (nH)': opt['ld_nh'],
                   'C1 (pF)': opt['c1_pf'], 'C2 (pF)': C2 * 1e12,
                   'bank unit (pF)': cu * 1e12, 'RGATE (ohm)': dsn['rg_ohm']}
        print('%-16s %10s %10s' % ('value', 'derived', 'netlist'))
        for k, v in derived.items():
            n = nl.get(k)
            print('%-16s %10.3g %10s' % (k, v, ('%.3g' % n) if n is not None else '-'))
        print('wrote doc/sizing/sizing.csv (%d rows) and doc/sizing/sizing.png' % len(rows))
    finally:
        shutil.rmtree(work, ignore_errors=True)


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
"""Divider bench of mudlark-phase: builds the sub-decks from the parts in benches/divider/ and turns
their logs into figures.  Used by benches/divider/run.sh:

    divbench.py decks     write the decks into $SIGNOFF_DIR, print their names (longest first)
    divbench.py figures   read the logs, print 'name = number' lines; exit 1 on a failed run

Cases (the architecture, section 6): (m, n) = (16,0) (16,1) (16,7) (19,3) (20,4) (23,7) (24,0) in
fractional mode and (21,3) in integer mode (frac_en = 0 with n set: must divide by 21), each at
400 MHz and at 1.1 x the corner's top DCO frequency.

What it covers, and why it is enough (the architecture, section 5: a few minutes a corner):
- Decks: each case from its own reset, but (16,0) (16,1) (16,7) in one chain: the pointer loads n
  at the first mux edge after fb rises, so n changes half a period before a boundary and the period
  after it is already the new case's, and the pointer carries its position on. Cases of different
  m are not chained: the first fb edge after reset comes 2.5 ps earlier for m = 24 than for the
  other m (tt), so the one period where m changes to or from 24 is off by that much ((23,7) to
  (24,0), top frequency, tt: -2.4 ps), the periods before and after it exact (build/run/h-div2).
- Reset: rst_n rises with a rising edge of t0 (E1), clear of the divider's clock edges at every
  corner (case.sp). The periods are judged from the first fb rise after the release, wherever it
  falls (the t0 cycle of the first fb edge is not specified, the BBPD takes the phase as it comes);
  the figures first_fb_ps and first_fb_edge give the t0 rise E_k that it follows and the delay
  from it (E4 and 0.4-0.75 ns, fast to slow).
- Periods: one a case at both frequencies. In the m = 16 chain (16,1) hops 0->1 and (16,7)
  1->2 ... 7->0, so every hop is made at each frequency. The first period after reset is a normal
  one: in the divider bench at tt (build/run/h-div/so, 10 ps steps, pulse taps) the first period
  of every case matched the second within 0.2 ps. DIVIDER_FULL=1 measures 8 periods for every odd
  n and 2 for the rest (every tap once the tap of a period boundary; a recorded run, not CI).
- A period is wrong when it is off (m + n/8)*T by more than T/16, when an fb edge is missing (an
  expected rise with no measured rise within T/2 of it) or when a surplus fb rise falls inside it.
- Time step: the taps are smooth (tanh of a sine, 60 ps edges) and set no breakpoints, so the
  step stays at its largest value: T/80 at 400 MHz, T/40 at the top frequency, a whole number of
  steps in T/8, so every tap's edges meet the time grid alike, and each tap edge spans about two
  steps. With 30 ps edges (one step) the simulator cut steps often at the fast corner (441 cuts in
  the m = 16 chain at 400 MHz) and each cut shifted the grid, so the taps' edges met it unalike:
  mux cycles off by up to 7 ps and the (16,7) period by -6.6 ps, numerical only (T/120 or T/160
  on the same edges: 0.2 ps). With 60 ps edges at T/80: 40 cuts, every mux cycle within 0.9 ps,
  the periods within 0.01 ps, and 30% less CPU (hand runs at fast, build/run/h-div3/h1). T/64 on
  60 ps edges is again too coarse (766 cuts, 3 ps). A slower tap edge only adds to the receivers'
  delay, alike on every tap, and takes 30 ps from the 3T/8 window in which a select latch may
  change (the harder case).
- The BBPD's sign with the real fb (review R2): a deck of its own, (16,0) at 400 MHz (fb period
  40 ns = T_ref), six reference phases in one fb period, see sign.sp. Its periods are not judged, so
  its step is T/48: the BBPD's decisions move the time grid (rejected steps), which at T/96 moved
  the periods about them by 1.5-2.8 ps when the BBPD sat in a judged chain (tt).
- The cycle counter at the top frequency: counter.sp, its own designer's sub-deck (only its
  frequency line is set here).
"""
import math
import os
import re
import sys

HERE = os.path.join('benches', 'divider')
ROOT = os.getcwd()

# Top frequency of each corner: 1.1 x the dco bench's band_ceiling (band 15, fine 4095): 771.784 MHz
# at tt (build/run/lead/dco_tt), 732.279 MHz at slow (build/run/lead/dco_slow), 830.082 MHz at fast
# (build/run/lead/dco_fast), the dco bench through signoff sim with the current-fed DAC and bias_gen.
# Chosen by the corner's name, or by its supply (1.2 V tt, 1.14 V slow, 1.26 V fast) otherwise.
F_DCO_TOP_MHZ = {'tt': 771.784, 'slow': 732.279, 'fast': 830.082}
F_TOP_MHZ = {c: round(1.1 * f, 1) for c, f in F_DCO_TOP_MHZ.items()}
F_LOW_MHZ = 400.0
FULL = os.environ.get('DIVIDER_FULL', '0') == '1'
T0D = 0.25e-9
# the taps' 10-90% edge: about two of the largest time steps (case.sp)
TAP_EDGE = 60e-12
# largest time step: T divided by this (a whole number of steps in T/8)
GRID = {'low': 80, 'top': 40}
# the chains: (m, n, frac_en, periods at 400 MHz, periods at the top frequency)
CHAINS = {
    'a': [(16, 0, 1, 1, 1), (16, 1, 1, 1, 1), (16, 7, 1, 1, 1)],
    'b': [(19, 3, 1, 1, 1)],
    'c': [(20, 4, 1, 1, 1)],
    'd': [(23, 7, 1, 1, 1)],
    'e': [(21, 3, 0, 1, 1)],
    'f': [(24, 0, 1, 1, 1)],
    'sign': [(16, 0, 1, 1, 1)],      # the BBPD's deck, not judged
}
JUDGED = ('a', 'b', 'c', 'd', 'e', 'f')
SIGN_GRID = 48
# delay from E4 (the 4th t0 rise, E1 the release) to the first fb rise, for placing the codes' changes
# and the reference: 520-526 ps at tt, 738-742 ps at slow (400 MHz) and 374-385 ps at fast with
# 30 ps tap edges (build/run/h-div2/so_tt, so_slow, so_fast); the 60 ps edges put it 4-11 ps later
# (530-534, 747-753, 383-387 ps: build/run/h-div3/tt, slow, fast), a small part of the half period
# and the 0.3 ns by which the codes' changes and the reference's phases clear an fb edge
D_EST = {'tt': 0.523e-9, 'slow': 0.740e-9, 'fast': 0.380e-9}
# the reference: (index of the expected fb rise, phase from it), 1 ns high, read 0.5 ns after it falls
SIGN_PLAN = [(0, 0.3e-9), (0, 8e-9), (0, 19e-9), (1, -19e-9), (1, -8e-9), (1, -0.3e-9)]
REF_HIGH = 1e-9
REF_READ = 0.5e-9
EDGE = 30e-12            # 10-90% of the reference's edges (sign deck)
CODE_TAU = 200e-12       # the codes' smooth steps (10-90% 440 ps)
SKIP_PS = 20.0


def corner():
    c = os.environ.get('SIGNOFF_CORNER', '')
    if c in F_TOP_MHZ:
        return c
    v = float(os.environ.get('SIGNOFF_VDD', '1.2'))
    return min((abs(v - x), k) for k, x in (('tt', 1.2), ('slow', 1.14), ('fast', 1.26)))[1]


def freqs(c):
    return {'low': F_LOW_MHZ, 'top': F_TOP_MHZ[c]}


def periods(case, which):
    m, n, fe, np_low, np_top = case
    if FULL:
        return 8 if (fe and n % 2) else 2
    return np_low if which == 'low' else np_top


def case_name(fmhz, m, n, fe):
    return 'case_%d_%d_%d%s' % (round(fmhz), m, n, '' if fe else 'i')


def chain_name(which, key):
    return 'chain_%s_%s' % (which, key)


def plan(c, which, key):
    """Expected fb rises of a chain: list of (case, N, start time, periods), the rise times, E4."""
    per = 1e-6 / freqs(c)[which]
    e4 = T0D + 6 * per
    t = e4 + D_EST[c]
    rises = [t]
    cases = []
    for case in CHAINS[key]:
        m, n, fe = case[:3]
        nexp = m + (n / 8 if fe else 0)
        np_ = 1 if key == 'sign' else periods(case, which)
        cases.append((case, nexp, t, np_))
        for _ in range(np_):
            t += nexp * per
            rises.append(t)
    return cases, rises, e4, per


def header(title):
    return ('* %s\n.include %s\n.include %s\n.include %s\n'
            % (title, os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'],
               os.path.join(ROOT, 'spice', 'divider.sp')))


def part(name):
    with open(os.path.join(HERE, name)) as f:
        return f.read()


def write(name, text):
    with open(os.path.join(os.environ['SIGNOFF_DIR'], name + '.sp'), 'w') as f:
        f.write(text)


def step_source(name, node, levels):
    """A source that holds levels[0] and moves by smooth steps: levels = [(time, 0 or 1), ...]."""
    v0 = levels[0][1]
    terms = []
    last = v0
    for t, v in levels[1:]:
        if v != last:
            terms.append('%+d*0.5*(1 + tanh((time - %.6e)/%.3e))' % (v - last, t, CODE_TAU))
            last = v
    if not terms:
        return 'v%s %s 0 %s' % (name, node, '{vdd}' if v0 else '0')
    return 'b%s %s 0 v = {vdd}*(%d\n+ %s)' % (name, node, v0, '\n+ '.join(terms))


def codes(cases, per):
    """d0..d3, n0..n2, frac_en: each case's code from half a period before its first boundary."""
    bits = {('d%d' % b): [] for b in range(4)}
    bits.update({('n%d' % b): [] for b in range(3)})
    bits['frac_en'] = []
    prev = None
    for case, nexp, start, np_ in cases:
        m, n, fe = case[:3]
        t = 0.0 if prev is None else start - prev * per / 2
        for b in range(4):
            bits['d%d' % b].append((t, ((m - 16) >> b) & 1))
        for b in range(3):
            bits['n%d' % b].append((t, (n >> b) & 1))
        bits['frac_en'].append((t, fe))
        prev = nexp
    out = []
    for node, levels in bits.items():
        out.append(step_source(node if node != 'frac_en' else 'fe', node, levels))
    return '\n'.join(out)


def sign_parts(rises):
    """The reference source, its read times, for the chain that carries the BBPD."""
    tau = EDGE / 2.197
    ups = [rises[i] + ph for i, ph in SIGN_PLAN]
    terms = ['0.5*(tanh((time - %.6e)/%.3e) - tanh((time - %.6e)/%.3e))'
             % (r, tau, r + REF_HIGH, tau) for r in ups]
    ref = 'bref ref 0 v = {vdd}*(' + '\n+ + '.join(terms) + ')'
    reads = [r + REF_HIGH + REF_READ for r in ups]
    net, ctl = part('sign.sp').split('* ---- control part')
    net = net.split('* ---- netlist part')[1].split('\n', 1)[1].replace('@REF@', ref)
    ctl = ctl.split('\n', 1)[1].replace('@NREF@', str(len(ups)))
    ctl = ctl.replace('@READS@', 'compose tread values ' + ' '.join('%.6e' % t for t in reads))
    return net, ctl, reads[-1]


def chain_deck(c, which, key, name, sign=False):
    fmhz = freqs(c)[which]
    cases, rises, e4, per = plan(c, which, key)
    body = part('case.sp').replace('@CODES@', codes(cases, per))
    tstop = rises[-1] + per / 2
    pd, pdread = '', ''
    if sign:
        pd, pdread, tlast = sign_parts(rises)
        tstop = max(tstop, tlast + per / 2)
    tmax = per / (SIGN_GRID if sign else GRID[which])
    body = (body.replace('@PD@', pd).replace('@PDREAD@', pdread)
            .replace('@TMAX@', '%.9e' % tmax).replace('@TSTOP@', '%.6e' % tstop))
    what = ' '.join(case_name(fmhz, *case[:3]) for case, *_ in cases)
    write(name, header('divider bench: %s at %g MHz, corner %s: %s' % (name, fmhz, c, what))
          + '.param f=%.6e t0d=%.3e tr=%.3e nr=%d\n' % (fmhz * 1e6, T0D, TAP_EDGE, len(rises) + 2)
          + body + '.end\n')
    return tstop / tmax


def decks():
    c = corner()
    names = []
    for which in ('low', 'top'):
        for key in JUDGED:
            name = chain_name(which, key)
            names.append((chain_deck(c, which, key, name), name))
    names.append((chain_deck(c, 'low', 'sign', 'sign', sign=True), 'sign'))
    # the cycle counter at the top tap frequency (sub-deck written by the counter's designer)
    ftop = F_TOP_MHZ[c]
    cnt = part('counter.sp')
    if not re.search(r'^\.param f_t0 = \S+$', cnt, re.M):
        sys.exit('divider bench: benches/divider/counter.sp has no ".param f_t0 = value" line')
    cnt = re.sub(r'^\.param f_t0 = \S+$', '.param f_t0 = %ge6' % ftop, cnt, flags=re.M)
    write('counter', header('divider bench: cycle counter at %g MHz, corner %s' % (ftop, c))
          + re.sub(r'^\.end\s*\Z', '', cnt.rstrip() + '\n', flags=re.M) + '.end\n')
    names.append((2000, 'counter'))
    for cost, name in sorted(names, reverse=True):
        print(name)


def readlog(name):
    path = os.path.join(os.environ['SIGNOFF_DIR'], name + '.log')
    if not os.path.exists(path):
        return None
    with open(path, errors='replace') as f:
        return f.read()


def pairs(text, key):
    """Values printed as 'KEY k' then 'name = value' (ngspice's print, 15 digits) on the next line."""
    out = {}
    for k, v in re.findall(r'^%s (\d+)\n\w+ = (\S+)$' % key, text, re.M):
        out[int(k)] = float(v)
    return out


def nearest(values, t, tol):
    best = min(values, key=lambda v: abs(v - t), default=None)
    return best if best is not None and abs(best - t) <= tol else None


def figures():
    c = corner()
    ok = True
    wrong = 0
    worst = 0.0
    first = []
    lines = []
    for which in ('low', 'top'):
        fmhz = freqs(c)[which]
        for key in JUDGED:
            name = chain_name(which, key)
            cases, rises_exp, e4, per = plan(c, which, key)
            text = readlog(name)
            if text is None or 'case_done' not in text:
                print('divider bench: %s did not finish; see %s.log' % (name, name), file=sys.stderr)
                ok = False
                continue
            trel = float(re.search(r'^trel\n\w+ = (\S+)$', text, re.M).group(1))
            rise = sorted(v for v in pairs(text, 'fbrise').values() if v > 0)
            fall = sorted(v for v in pairs(text, 'fbfall').values() if v > 0)
            # the first rise after the release (E1, a t0 rise) starts the judged periods, wherever
            # it falls: the t0 cycle of the first fb edge after reset is not specified (the BBPD
            # takes the phase as it comes); printed as the t0 rise E_k it follows and the delay
            start = rise[0] if rise else None
            if start is not None:
                k = int((start - trel) // per)
                d = (start - trel - k * per) * 1e12
                first.append(d)
                cname0 = case_name(fmhz, *cases[0][0][:3])
                lines.append('%s_first_fb_ps = %.1f' % (cname0, d))
                lines.append('%s_first_fb_edge = %d' % (cname0, k + 1))
            exp_start = rises_exp[0]
            for case, nexp, _, np_ in cases:
                cname = case_name(fmhz, *case[:3])
                cw, cerr, highs = 0, 0.0, []
                for k in range(np_):
                    exp_end = (start if start is not None else exp_start) + nexp * per
                    end = nearest(rise, exp_end, per / 2)
                    if start is None or end is None:
                        cw += 1
                        print('divider bench: %s: period %d has no fb rise at its %s' %
                              (cname, k + 1, 'start' if start is None else 'end'), file=sys.stderr)
                    else:
                        err = (end - start - nexp * per) * 1e12
                        extra = [r for r in rise if start + 1e-12 < r < end - 1e-12]
                        cerr = max(cerr, abs(err))
                        if abs(err) > per * 1e12 / 16 or extra:
                            cw += 1
                            print('divider bench: %s: period %d off by %.1f ps, %d surplus fb rises'
                                  % (cname, k + 1, err, len(extra)), file=sys.stderr)
                        fl = [f for f in fall if start < f < end]
                        if fl:
                            highs.append(fl[0] - start)
                    exp_start, start = exp_end, end
                wrong += cw
                worst = max(worst, cerr)
                lines.append('%s_wrong = %d' % (cname, cw))
                lines.append('%s_error_ps = %.3f' % (cname, cerr))
                if highs:
                    lines.append('%s_duty_pct = %.2f' % (cname, 100 * max(highs) / (nexp * per)))
    # BBPD sign
    text = readlog('sign')
    if text is None or 'sign_done' not in text:
        print('divider bench: the BBPD sign run did not finish (is the bbpd cell built?); see sign.log',
              file=sys.stderr)
        ok = False
    else:
        fbr = sorted(v for v in pairs(text, 'fbrise').values() if v > 0)
        vdd = float(os.environ.get('SIGNOFF_VDD', '1.2'))
        refr, early = pairs(text, 'refrise'), pairs(text, 'early')
        errs, used = 0, 0
        for j in range(1, len(SIGN_PLAN) + 1):
            tref, ve = refr.get(j, -1), early.get(j - 1, -10)
            if tref <= 0 or ve < -5 or not fbr:
                print('divider bench: sign decision %d not measured' % j, file=sys.stderr)
                ok = False
                continue
            ph = min((tref - t for t in fbr), key=abs)
            dec = 1 if ve > vdd / 2 else 0
            mark = 'skipped (|phase| < %g ps)' % SKIP_PS
            if abs(ph) * 1e12 >= SKIP_PS:
                used += 1
                good = dec == (1 if ph > 0 else 0)
                errs += 0 if good else 1
                mark = 'right' if good else 'WRONG'
            print('divider bench: sign: phase %+8.3f ns, early = %d, %s' % (ph * 1e9, dec, mark),
                  file=sys.stderr)
        lines.append('bbpd_sign_decisions = %d' % used)
        lines.append('bbpd_sign_errors = %d' % errs)
    # cycle counter
    text = readlog('counter')
    mo = re.search(r'^counter_errors\s*=\s*(\S+)', text or '', re.M)
    if mo is None:
        print('divider bench: the cycle counter run printed no counter_errors; see counter.log',
              file=sys.stderr)
        ok = False
    else:
        lines.append('counter_errors = %d' % round(float(mo.group(1))))
    lines.append('f_top_mhz = %g' % F_TOP_MHZ[c])
    if first:
        lines.append('first_fb_min_ps = %.1f' % min(first))
        lines.append('first_fb_max_ps = %.1f' % max(first))
    for ln in lines:
        print(ln)
    if not ok:
        return 1
    # the two rows' figures, once, at the end
    print('period_error_ps = %.3f' % worst)
    print('wrong_periods = %d' % wrong)
    return 0


if __name__ == '__main__':
    if sys.argv[1:] == ['decks']:
        decks()
    elif sys.argv[1:] == ['figures']:
        sys.exit(figures())
    else:
        sys.exit(__doc__)

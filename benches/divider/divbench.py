#!/usr/bin/env python3
"""Divider bench of mudlark-phase: builds the sub-decks from the parts in benches/divider/ and turns
their logs into figures.  Used by benches/divider/run.sh:

    divbench.py decks     write the decks into $SIGNOFF_DIR, print their names (longest first)
    divbench.py figures   read the logs, print 'name = number' lines; exit 1 on a failed run

Cases (the architecture, section 6): (m, n) = (16,0) (16,1) (16,7) (19,3) (20,4) (23,7) (24,0) in
fractional mode and (21,3) in integer mode (frac_en = 0 with n set: must divide by 21), each at
400 MHz and at the corner's top tap frequency.  Each starts from reset; all fb periods from the
first fb rise are measured: enough that the pointer visits every position, the 7 -> 0 wrap included
(ceil(8/n) periods, at least 2: 8 for n = 1, 3 for n = 3, 2 for n = 4 and 7, 2 for n = 0 and integer
mode).  DIVIDER_FULL=1 measures 8 periods for every odd n, so that every tap is once the tap of a
period boundary; it costs about twice the simulated time (a recorded run, not CI).
A period is wrong when it is off (m + n/8)*T by more than T/16; a missing fb edge counts as a wrong
period.  Time step: .tran 10 ps maximum step everywhere (trap); fb at VDD/2, linear interpolation.
"""
import math
import os
import re
import sys

HERE = os.path.join('benches', 'divider')
ROOT = os.getcwd()

# Top tap frequency of each corner: 1.1 x 750 MHz until the dco bench gives each corner's top DCO
# frequency (then 1.1 x that figure).  Chosen by the corner's name, or by its supply (1.2 V tt,
# 1.14 V slow, 1.26 V fast) when the name is not one of these.
F_TOP_MHZ = {'tt': 825.0, 'slow': 825.0, 'fast': 825.0}
F_LOW_MHZ = 400.0
FULL = os.environ.get('DIVIDER_FULL', '0') == '1'
CASES = [(16, 0, 1), (16, 1, 1), (16, 7, 1), (19, 3, 1), (20, 4, 1), (23, 7, 1), (24, 0, 1), (21, 3, 0)]
# delay from E4 (4th t0 rise after reset) to the first fb rise, for placing the reference: measured
# 515 ps (tt, divider bench), 734 ps (slow) and 368 ps (fast) (hand runs of the same decks)
D_EST = {'tt': 0.515e-9, 'slow': 0.734e-9, 'fast': 0.368e-9}
SIGN_PAIRS = [(0.3e-9, 19.5e-9), (2e-9, 15e-9), (8e-9, 8e-9), (15e-9, 2e-9), (19.5e-9, 0.3e-9)]
REF_HIGH = 8e-9
SKIP_PS = 20.0


def corner():
    c = os.environ.get('SIGNOFF_CORNER', '')
    if c in F_TOP_MHZ:
        return c
    v = float(os.environ.get('SIGNOFF_VDD', '1.2'))
    return min((abs(v - x), k) for k, x in (('tt', 1.2), ('slow', 1.14), ('fast', 1.26)))[1]


def periods_for(n, fe):
    if not fe or n == 0:
        return 2
    if FULL and n % 2:
        return 8
    return max(2, math.ceil(8 / n))


def case_name(fmhz, m, n, fe):
    return 'case_%d_%d_%d%s' % (round(fmhz), m, n, '' if fe else 'i')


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


def sign_plan(c):
    """Reference edges (rise times) and early read times for the sign deck, from the expected fb."""
    per = 1 / (F_LOW_MHZ * 1e6)
    e4 = 1e-9 + 7 * per
    fb = [e4 + D_EST[c] + k * 16 * per for k in range(6)]
    rises = []
    for k, (phi, psi) in enumerate(SIGN_PAIRS):
        rises += [fb[k] + phi, fb[k + 1] - psi]
    return rises, [r + REF_HIGH + 3e-9 for r in rises]


def decks():
    c = corner()
    ftop = F_TOP_MHZ[c]
    names = []
    for fmhz in (F_LOW_MHZ, ftop):
        for m, n, fe in CASES:
            name = case_name(fmhz, m, n, fe)
            np_ = periods_for(n, fe)
            cost = ((np_ + 1) * (m + n / 8) + 10) / fmhz   # simulated time, us
            write(name, header('divider bench: %s at %g MHz, corner %s' % (name, fmhz, c))
                  + '.param f=%gmeg m=%d n=%d fe=%d np=%d\n' % (fmhz, m, n, fe, np_)
                  + part('case.sp') + '.end\n')
            names.append((cost, name))
    # the BBPD's sign with the real fb
    rises, reads = sign_plan(c)
    pts = ['0 0']
    for r in rises:
        pts += ['%.6e 0' % (r - 15e-12), '%.6e {vdd}' % (r + 15e-12),
                '%.6e {vdd}' % (r + REF_HIGH - 15e-12), '%.6e 0' % (r + REF_HIGH + 15e-12)]
    ref = 'vref ref 0 pwl(' + '\n+ '.join(' '.join(pts[i:i + 4]) for i in range(0, len(pts), 4)) + ')'
    body = part('sign.sp').replace('@REF@', ref).replace('@TSTOP@', '%.6e' % (reads[-1] + 1e-9))
    body = body.replace('@READS@', 'compose tread values ' + ' '.join('%.6e' % t for t in reads))
    write('sign', header('divider bench: BBPD decision sign with the real fb, corner %s' % c)
          + '.param f=%gmeg m=16 n=0 fe=1\n' % F_LOW_MHZ + body + '.end\n')
    names.append((0.24, 'sign'))
    # the cycle counter at the top tap frequency (sub-deck written by the counter's designer)
    cnt = part('counter.sp')
    if not re.search(r'^\.param f_t0 = \S+$', cnt, re.M):
        sys.exit('divider bench: benches/divider/counter.sp has no ".param f_t0 = value" line')
    cnt = re.sub(r'^\.param f_t0 = \S+$', '.param f_t0 = %ge6' % ftop, cnt, flags=re.M)
    write('counter', header('divider bench: cycle counter at %g MHz, corner %s' % (ftop, c))
          + re.sub(r'^\.end\s*\Z', '', cnt.rstrip() + '\n', flags=re.M) + '.end\n')
    names.append((0.05, 'counter'))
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


def figures():
    c = corner()
    ftop = F_TOP_MHZ[c]
    ok = True
    wrong = 0
    worst = 0.0
    first = []
    lines = []
    for fmhz in (F_LOW_MHZ, ftop):
        per = 1 / (fmhz * 1e6)
        for m, n, fe in CASES:
            name = case_name(fmhz, m, n, fe)
            text = readlog(name)
            if text is None or 'case_done' not in text:
                print('divider bench: %s did not finish; see %s.log' % (name, name), file=sys.stderr)
                ok = False
                continue
            np_ = periods_for(n, fe)
            nexp = m + (n / 8 if fe else 0)
            rise, fall = pairs(text, 'fbrise'), pairs(text, 'fbfall')
            e4 = float(re.search(r'^e4\n\w+ = (\S+)$', text, re.M).group(1))
            r = [rise.get(k, -1) for k in range(1, np_ + 2)]
            cw, cerr = 0, 0.0
            for k in range(np_):
                if r[k] <= 0 or r[k + 1] <= 0:
                    cw += 1
                    print('divider bench: %s: fb rise %d or %d missing' % (name, k + 1, k + 2),
                          file=sys.stderr)
                    continue
                err = (r[k + 1] - r[k] - nexp * per) * 1e12
                cerr = max(cerr, abs(err))
                if abs(err) > per * 1e12 / 16:
                    cw += 1
            wrong += cw
            worst = max(worst, cerr)
            highs = [fall[k] - rise[k] for k in range(1, np_ + 1)
                     if rise.get(k, -1) > 0 and fall.get(k, -1) > rise[k]]
            lines.append('%s_wrong = %d' % (name, cw))
            lines.append('%s_error_ps = %.3f' % (name, cerr))
            if highs:
                lines.append('%s_duty_pct = %.2f' % (name, 100 * max(highs) / (nexp * per)))
            if r[0] > 0:
                d = (r[0] - e4) * 1e12
                first.append(d)
                lines.append('%s_first_fb_ps = %.1f' % (name, d))
    # BBPD sign
    text = readlog('sign')
    if text is None or 'sign_done' not in text:
        print('divider bench: the BBPD sign run did not finish (is the bbpd cell built?); see sign.log',
              file=sys.stderr)
        ok = False
    else:
        vdd = float(os.environ.get('SIGNOFF_VDD', '1.2'))
        fbr = sorted(v for v in pairs(text, 'fbrise').values() if v > 0)
        refr, early = pairs(text, 'refrise'), pairs(text, 'early')
        errs, used = 0, 0
        for j in range(1, len(SIGN_PAIRS) * 2 + 1):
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
    lines.append('f_top_mhz = %g' % ftop)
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

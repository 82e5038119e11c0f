#!/usr/bin/env python3
"""Divider bench of mudlark-phase: builds the sub-decks from the parts in benches/divider/ and turns
their logs into figures.  Used by benches/divider/run.sh:

    divbench.py decks     write the decks into $SIGNOFF_DIR, print their names (longest first)
    divbench.py figures   read the logs, print 'name = number' lines; exit 1 on a failed run
    divbench.py short-decks, short-figures   the same for the short test (benches/divider/short.sh)

Decks (the architecture, section 6; the design review, second turn, R17 and R20, and its second
reading, case 3):
- top (four parts of two slots, top_0 .. top_3, each a deck): eight dividers, each slot on the ideal
  eight-phase source at 1.1 x the corner's top DCO frequency, the
  bench's (m, n) pairs (16,0) (16,1) (16,7) (19,3) (20,4) (23,7) (24,0) in fractional mode, (21,3) in
  integer mode (frac_en = 0 with n set: must divide by 21), and (17,5); slot 0 runs (16,0) then
  (16,7): n changes half a period before the boundary, so the pointer takes it there and carries its
  position on (the hops 0->1 ... 6->7 come in the restart interval, 7->0 ... 5->6 in the (16,7) period).
- mid (two parts, mid_0 and mid_1): four dividers at 500 MHz, m = 16 and 17, fractional and integer
  mode in turn.
- pd: one divider at the loop's setting, (23,7) at 596.875 MHz (N T = 40 ns, one reference period),
  with the real bbpd on fb: the decision threshold against the loop bench's reference (bbpd_offset_ps)
  and the decision sign over +-T_ref/2 (review R2), see pd.sp.
- counter: the cycle counter at the top frequency (counter.sp, its own designer's sub-deck).
Restart: every divider is held in reset from the start (the taps run) and released at its own phase of
the taps: in the top and mid decks slot k of K is released (k + 1/2) T/K after a rising edge of t0, six
tap periods in, so the releases of a deck cover one DCO period evenly (eight at the top frequency, four
at 500 MHz, one in the pd deck). The divider counts its first
period from the release (spice/divider.sp): fb's first rising edge is due N T after the release
(first_edge_error_ps: the worst |fb's first rise - release - N T| over the 13 releases, release and fb
at VDD/2; first_edge_error_tdco the worst in DCO periods; it must stay within one DCO period,
restart_misses counts those that do not), and every
period after it is judged: the first period after each release is one of the periods counted in
wrong_periods and period_error_ps (restart_periods_wrong repeats its part of wrong_periods).
A period is wrong when it is off (m + n/8) T by more than T/16, when an fb edge is missing (an expected
rise with no measured rise within T/2 of it) or when a surplus fb rise falls inside it.
Time step: the taps are smooth (tanh of a sine) and set no breakpoints, so the step stays at its
largest value, T/GRID (about 30 ps in the top and mid decks), a whole number of steps in T/8, and each
tap edge (10-90 %) spans two steps, so every tap's edges meet the time grid alike and a step that the
simulator cuts moves an edge by a fraction of a ps (failure notes: 30 ps edges on one step left 6.6 ps
in a period at fast; 60 ps on two steps, 0.01 ps; a 42 or 50 ps step at 500 MHz left 6 to 12 ps). The
pd deck runs at 42 ps and holds the step at 2 ps near fb's two judged edges (pd.sp).
CPU, one process a deck (build/run/divider/bench_*): see the failure note on this bench's budget.
"""
import os
import re
import sys

HERE = os.path.join('benches', 'divider')
ROOT = os.getcwd()

# Top frequency of each corner: 1.1 x the dco bench's band_ceiling (band 15, fine 4095): 771.784 MHz
# at tt, 732.279 MHz at slow, 830.082 MHz at fast: the dco bench through signoff sim with the
# current-fed DAC and bias_gen at commit 8275396 (its run folders dco_tt, dco_slow, dco_fast).
# Chosen by the corner's name, or by its supply (1.2 V tt, 1.14 V slow, 1.26 V fast) otherwise.
F_DCO_TOP_MHZ = {'tt': 771.784, 'slow': 732.279, 'fast': 830.082}
F_TOP_MHZ = {c: round(1.1 * f, 1) for c, f in F_DCO_TOP_MHZ.items()}
F_MID_MHZ = 500.0
F_PD_MHZ = 596.875
T0D = 0.25e-9
GRID = {'top': 40, 'mid': 64, 'pd': 40}   # largest time step T/GRID: 29.5 / 31.3 / 41.9 ps at tt
EDGE_STEPS = 2           # the taps' 10-90 % edge, in largest steps
REL_PERIODS = 6          # the releases come this many tap periods in (reset five mux cycles or more)
# slots: a list of cases (m, n, frac_en, judged periods) run by one divider from one reset
SLOTS = {
    'top': [[(16, 0, 1, 1), (16, 7, 1, 1)], [(16, 1, 1, 2)], [(19, 3, 1, 1)], [(20, 4, 1, 1)],
            [(23, 7, 1, 1)], [(24, 0, 1, 1)], [(21, 3, 0, 1)], [(17, 5, 1, 1)]],
    'mid': [[(16, 1, 1, 1)], [(16, 4, 0, 1)], [(17, 5, 1, 1)], [(17, 6, 0, 1)]],
    'pd': [[(23, 7, 1, 1)]],
}
# the top and mid decks run as parts of consecutive slots, each part a deck of its own on its own copy
# of the ideal source (the dividers share nothing but the source, so a slot's waveform is the same in
# any part): the top deck was the bench's longest run (7.5-8.6 CPU-minutes), so the bench's wall
# time, and the pointer fault's run after the rows, now follows the pd deck, its longest part
PARTS = {'top': 4, 'mid': 2}
# delay from a rising edge of the selected tap to fb's rise (VDD/2 to VDD/2), for placing the pd deck's
# time grid and its sign references: 541 / 768 / 389 ps at tt / slow / fast (hand runs of the pd deck's
# divider with a 2 ps step at its edges, build/run/divider/r17 h2t, h2s, h2c); the grid spans 1 ns
# before to 0.4 ns after the predicted edge, the sign references clear fb's edges by 0.3 ns or more
D_FB = {'tt': 0.541e-9, 'slow': 0.768e-9, 'fast': 0.389e-9}
CODE_TAU = 200e-12       # the codes' smooth steps (10-90% 440 ps)
REL_EDGE = 40e-12        # the resets' 10-90 % edge
# pd deck: offset copies (fb - ref phases, ps), the copy on fb itself, the fine step near fb's edges
OFFSET_PS = list(range(-8, 9, 2))
OFFSET_ON_FB = 0
FINE_STEP = 2e-12
OFFSET_HIGH = 2e-9       # the offset references' high time (their decision is read after they fall)
# sign copies: (index of fb's rise, phase from it), 1 ns high, read 0.5 ns after they fall
SIGN_PLAN = [(0, 0.3e-9), (0, 8e-9), (0, 19e-9), (1, -19e-9), (1, -8e-9), (1, -0.3e-9)]
SIGN_HIGH = 1e-9
SIGN_READ = 0.5e-9
SIGN_EDGE = 30e-12
SKIP_PS = 20.0


def corner():
    c = os.environ.get('SIGNOFF_CORNER', '')
    if c in F_TOP_MHZ:
        return c
    v = float(os.environ.get('SIGNOFF_VDD', '1.2'))
    return min((abs(v - x), k) for k, x in (('tt', 1.2), ('slow', 1.14), ('fast', 1.26)))[1]


def freq(c, deck):
    return {'top': F_TOP_MHZ[c], 'mid': F_MID_MHZ, 'pd': F_PD_MHZ}[deck]


def nof(case):
    m, n, fe = case[:3]
    return m + (n / 8 if fe else 0)


def case_name(fmhz, m, n, fe):
    return 'case_%d_%d_%d%s' % (round(fmhz), m, n, '' if fe else 'i')


def release(deck, k, per):
    """Release time of slot k: (k + 1/2) T/K after a rising edge of t0, K slots in the deck (top, mid);
    in the pd deck a quarter period before a falling edge of t0, so the edge that takes it is known (the
    prediction)."""
    if deck == 'pd':
        return T0D + (REL_PERIODS + 0.25) * per
    return T0D + REL_PERIODS * per + (k + 0.5) * per / len(SLOTS[deck])


def plan(c, deck, k):
    """Slot k: list of (case, N, expected start of its first period, periods), expected rises, release."""
    per = 1e-6 / freq(c, deck)
    trel = release(deck, k, per)
    cases = SLOTS[deck][k]
    t = trel + nof(cases[0]) * per         # fb's first rise: N T after the release
    rises = [t]
    out = []
    for case in cases:
        nexp = nof(case)
        out.append((case, nexp, t, case[3]))
        for _ in range(case[3]):
            t += nexp * per
            rises.append(t)
    return out, rises, trel, per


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


def slot_lines(c, deck, k):
    """Codes, reset and divider of slot k; each case's code from half a period before its first
    boundary (the first case's from the start)."""
    cases, rises, trel, per = plan(c, deck, k)
    bits = {('d%d' % b): [] for b in range(4)}
    bits.update({('n%d' % b): [] for b in range(3)})
    bits['fe'] = []
    prev = None
    for case, nexp, start, np_ in cases:
        m, n, fe = case[:3]
        t = 0.0 if prev is None else start - prev * per / 2
        for b in range(4):
            bits['d%d' % b].append((t, ((m - 16) >> b) & 1))
        for b in range(3):
            bits['n%d' % b].append((t, (n >> b) & 1))
        bits['fe'].append((t, fe))
        prev = nexp
    what = ' then '.join(str(case[:3]) for case, *_ in cases)
    L = ['* slot %d: %s, released at %.4f ns' % (k, what, trel * 1e9)]
    for node, levels in bits.items():
        L.append(step_source('%s_%d' % (node, k), '%s_%d' % (node, k), levels))
    L.append('brst_%d rst_%d 0 v = {vdd}*0.5*(1 + tanh((time - %.6e)/%.3e))'
             % (k, k, trel, REL_EDGE / 2.197))
    L.append('xdiv_%d t0 t1 t2 t3 t4 t5 t6 t7 d0_%d d1_%d d2_%d d3_%d n0_%d n1_%d n2_%d fe_%d rst_%d %s'
             ' vdd 0 divider' % ((k,) + (k,) * 9 + ('fb' if deck == 'pd' else 'fb_%d' % k,)))
    return '\n'.join(L), trel, rises


def fb_node(deck, k):
    return 'fb' if deck == 'pd' else 'fb_%d' % k


def slot_measures(deck, k, trel, nr):
    fb = fb_node(deck, k)
    return '\n'.join([
        'let trel_%d = -1' % k,
        'meas tran trel_%d when v(rst_%d)=$&vh rise=1' % (k, k),
        'echo "trel %d"' % k,
        'print trel_%d' % k,
        'let j = 1',
        'while j <= %d' % nr,
        '  let trise = -1',
        '  meas tran trise when v(%s)=$&vh rise=$&j td=%.6e' % (fb, trel),
        '  echo "fbrise %d $&j"' % k,
        '  print trise',
        '  let tfall = -1',
        '  meas tran tfall when v(%s)=$&vh fall=$&j td=%.6e' % (fb, trel),
        '  echo "fbfall %d $&j"' % k,
        '  print tfall',
        '  let j = j + 1',
        'end'])


def part_slots(deck, j):
    """Slots of part j of a restart deck: PARTS[deck] parts of consecutive slots."""
    n, p = len(SLOTS[deck]), PARTS[deck]
    return [k for k in range(n) if k * p // n == j]


def part_names(deck):
    return ['%s_%d' % (deck, j) for j in range(PARTS[deck])]


def restart_deck(c, deck):
    """Writes the restart deck's parts (each its own slots on its own copy of the source); returns
    [(cost, name)], the cost in time points times dividers."""
    fmhz = freq(c, deck)
    per = 1e-6 / fmhz
    tmax = per / GRID[deck]
    out = []
    for j, name in enumerate(part_names(deck)):
        slots, meas, saves = [], [], []
        tstop = 0.0
        for k in part_slots(deck, j):
            text, trel, rises = slot_lines(c, deck, k)
            slots.append(text)
            meas.append(slot_measures(deck, k, trel, len(rises) + 1))
            saves.append('v(fb_%d) v(rst_%d)' % (k, k))
            # the first edge may come up to a DCO period from release + N T (the later ones follow it)
            tstop = max(tstop, rises[-1] + 1.5 * per)
        body = (part('restart.sp').replace('@SLOTS@', '\n'.join(slots))
                .replace('@SAVES@', ' '.join(saves))
                .replace('@MEASURES@', '\n'.join(meas)).replace('@TMAX@', '%.9e' % tmax)
                .replace('@TSTOP@', '%.6e' % tstop))
        write(name, header('divider bench: restart deck %s, part %d of %d (slots %s), at %g MHz,'
                           ' corner %s' % (deck, j + 1, PARTS[deck],
                                           ' '.join(map(str, part_slots(deck, j))), fmhz, c))
              + '.param f=%.6e t0d=%.3e tr=%.3e\n' % (fmhz * 1e6, T0D, EDGE_STEPS * tmax) + body
              + '.end\n')
        out.append((tstop / tmax * len(part_slots(deck, j)), name))
    return out


def pd_predict(c):
    """Predicted fb rises of the pd deck: released a quarter period before a falling edge F of t0,
    the count leaves its reset state at the rising edge after F (spice/divider.sp), and fb rises
    D_FB after the m-th rising edge of the selected tap counting that one (n hops of T/8 on the way)."""
    cases, rises, trel, per = plan(c, 'pd', 0)
    m, n, fe = cases[0][0][:3]
    tfall = T0D + (REL_PERIODS + 0.5) * per
    fb1 = tfall + per / 2 + (m - 1) * per + (n * per / 8 if fe else 0) + D_FB[c]
    return fb1, fb1 + cases[0][1] * per, trel, per, cases[0][1]


def pd_deck(c):
    fmhz = F_PD_MHZ
    fb1, fb2, trel, per, nexp = pd_predict(c)
    tmax = per / GRID['pd']
    text, _, rises = slot_lines(c, 'pd', 0)
    # offset copies: ref_j crosses VDD/2 at v(tb) - phase_j; a linear 0-100 % ramp of 40 ps as the loop
    # bench's reference, high OFFSET_HIGH
    off, meas, saves = [], [], []
    hi = OFFSET_HIGH / 40e-12
    for j, ph in enumerate(OFFSET_PS):
        a = '(time - v(tb) + %.4e + 20e-12)/40e-12' % (ph * 1e-12)
        off.append('bro_%d refo_%d 0 v = vdd*min(max(%s, 0), 1)*(1 - min(max(%s - %g, 0), 1))'
                   % (j, j, a, a, hi))
        off.append('xpdo_%d refo_%d %s earlyo_%d vdd 0 bbpd' % (j, j, 'fb' if ph == OFFSET_ON_FB else 'fbc', j))
        saves.append('v(refo_%d) v(earlyo_%d)' % (j, j))
        meas += ['let tro = -1', 'meas tran tro when v(refo_%d)=$&vh rise=1' % j,
                 'echo "offref %d"' % j, 'print tro', 'let tread = tro + %.4e' % (OFFSET_HIGH + 0.5e-9),
                 'let ve = -10', 'meas tran ve find v(earlyo_%d) at=$&tread' % j,
                 'echo "offearly %d"' % j, 'print ve']
    # the sign copy: one bbpd on fb's copy, six reference pulses placed from the predicted fb rises
    pred = [fb1, fb2]
    tau = SIGN_EDGE / 2.197
    ups = [pred[i] + ph for i, ph in SIGN_PLAN]
    terms = ['0.5*(tanh((time - %.6e)/%.3e) - tanh((time - %.6e)/%.3e))' % (r, tau, r + SIGN_HIGH, tau)
             for r in ups]
    sgn = ['brs refs 0 v = {vdd}*(' + '\n+ + '.join(terms) + ')',
           'xpds refs fbc earlys vdd 0 bbpd']
    saves.append('v(refs) v(earlys)')
    for j, r in enumerate(ups):
        meas += ['let trs = -1', 'meas tran trs when v(refs)=$&vh rise=%d' % (j + 1),
                 'echo "signref %d"' % j, 'print trs', 'let tread = trs + %.4e' % (SIGN_HIGH + SIGN_READ),
                 'let ve = -10', 'meas tran ve find v(earlys) at=$&tread',
                 'echo "signearly %d"' % j, 'print ve']
    # the fine time step near both judged fb edges: breakpoints every FINE_STEP
    pts = []
    for t0 in (fb1, fb2):
        t = t0 - 1.0e-9
        while t < t0 + 0.4e-9:
            pts.append(t)
            t += 2 * FINE_STEP if t < t0 - 0.15e-9 else FINE_STEP
    grid = ['vgrid gridn 0 pwl(0 0']
    for i in range(0, len(pts), 6):
        grid.append('+ ' + ' '.join('%.6e %d' % (x, (i + q) % 2) for q, x in enumerate(pts[i:i + 6])))
    grid[-1] += ')'
    saves.append('v(rst_0)')
    slot_meas = slot_measures('pd', 0, trel, len(rises) + 1)
    tstop = max(fb2 + 40e-12 + OFFSET_HIGH + 1.0e-9, pred[1] + SIGN_HIGH + SIGN_READ + 0.5e-9, rises[-1] + per / 2)
    body = (part('pd.sp').replace('@SLOTS@', text).replace('@OFFSET@', '\n'.join(off))
            .replace('@SIGN@', '\n'.join(sgn)).replace('@GRID@', '\n'.join(grid))
            .replace('@SAVES@', ' '.join(saves)).replace('@MEASURES@', slot_meas + '\n' + '\n'.join(meas))
            .replace('@TPAUSE@', '%.6e' % (fb1 + 0.5e-9)).replace('@TREL@', '%.6e' % trel)
            .replace('@NT@', '%.9e' % (nexp * per))
            .replace('@TMAX@', '%.9e' % tmax).replace('@TSTOP@', '%.6e' % tstop))
    write('pd', header('divider bench: bbpd deck at %g MHz, corner %s' % (fmhz, c))
          + '.param f=%.6e t0d=%.3e tr=%.3e\n' % (fmhz * 1e6, T0D, EDGE_STEPS * tmax) + body + '.end\n')
    return tstop / tmax * 3


def decks():
    c = corner()
    names = restart_deck(c, 'top') + restart_deck(c, 'mid') + [(pd_deck(c), 'pd')]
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


def tagged(text, key):
    """Values printed as 'KEY a [b]' then 'name = value' (ngspice's print) on the next line."""
    out = {}
    for a, b, v in re.findall(r'^%s (\d+)(?: (\d+))?\n\w+ = (\S+)$' % key, text, re.M):
        out[(int(a), int(b)) if b else int(a)] = float(v)
    return out


def nearest(values, t, tol):
    best = min(values, key=lambda v: abs(v - t), default=None)
    return best if best is not None and abs(best - t) <= tol else None


def judge_slot(c, deck, k, text, lines, acc):
    """The restart interval and the periods of slot k; adds to acc; False when a measure is missing."""
    cases, rises_exp, trel_plan, per = plan(c, deck, k)
    fmhz = freq(c, deck)
    trel = tagged(text, 'trel').get(k, -1)
    rise = sorted(v for (s, j), v in tagged(text, 'fbrise').items() if s == k and v > 0)
    fall = sorted(v for (s, j), v in tagged(text, 'fbfall').items() if s == k and v > 0)
    if trel <= 0:
        print('divider bench: %s slot %d: its reset release was not measured' % (deck, k), file=sys.stderr)
        return False
    cname0 = case_name(fmhz, *cases[0][0][:3])
    tag = '%s_%s' % (deck, cname0)
    # restart: fb's first rise after the release, against release + N T
    start = rise[0] if rise else None
    n1 = cases[0][1]
    if start is None:
        acc['misses'] += 1
        print('divider bench: %s slot %d: no fb rise after the release' % (deck, k), file=sys.stderr)
    else:
        err = start - trel - n1 * per
        acc['first'].append((abs(err), abs(err) / per, tag))
        if abs(err) >= per:
            acc['misses'] += 1
            print('divider bench: %s slot %d: fb rose %.1f ps from release + N T (T = %.1f ps)'
                  % (deck, k, err * 1e12, per * 1e12), file=sys.stderr)
        lines.append('%s_first_edge_error_ps = %.1f' % (tag, err * 1e12))
    first = True
    for case, nexp, _, np_ in cases:
        cname = '%s_%s' % (deck, case_name(fmhz, *case[:3]))
        cw, cerr, highs = 0, 0.0, []
        for p in range(np_):
            exp_end = (start if start is not None else trel + n1 * per) + nexp * per
            end = nearest(rise, exp_end, per / 2)
            if start is None or end is None:
                cw += 1
                print('divider bench: %s: period %d has no fb rise at its %s' %
                      (cname, p + 1, 'start' if start is None else 'end'), file=sys.stderr)
            else:
                err = (end - start - nexp * per) * 1e12
                extra = [r for r in rise if start + 1e-12 < r < end - 1e-12]
                cerr = max(cerr, abs(err))
                if abs(err) > per * 1e12 / 16 or extra:
                    cw += 1
                    print('divider bench: %s: period %d off by %.1f ps, %d surplus fb rises'
                          % (cname, p + 1, err, len(extra)), file=sys.stderr)
                fl = [f for f in fall if start < f < end]
                if fl:
                    highs.append(fl[0] - start)
            if first and cw:
                acc['restart_wrong'] += 1
            first = False
            start = end
        acc['wrong'] += cw
        acc['worst'] = max(acc['worst'], cerr)
        lines.append('%s_wrong = %d' % (cname, cw))
        lines.append('%s_error_ps = %.3f' % (cname, cerr))
        if highs:
            lines.append('%s_duty_pct = %.2f' % (cname, 100 * max(highs) / (nexp * per)))
    return True


def figures():
    c = corner()
    ok = True
    acc = dict(wrong=0, worst=0.0, misses=0, restart_wrong=0, first=[])
    lines = []
    for deck in ('top', 'mid', 'pd'):
        names = part_names(deck) if deck in PARTS else [deck]
        done = 'pd_done' if deck == 'pd' else 'restart_done'
        texts = [readlog(name) for name in names]
        for name, text in zip(names, texts):
            if text is None or done not in text:
                print('divider bench: deck %s did not finish; see %s.log' % (name, name),
                      file=sys.stderr)
                ok = False
        if not all(text is not None and done in text for text in texts):
            continue
        # the measures are tagged by slot (trel k, fbrise k j): the parts' logs read as one
        text = '\n'.join(texts)
        for k in range(len(SLOTS[deck])):
            ok &= judge_slot(c, deck, k, text, lines, acc)
    # the BBPD: threshold and sign with the real fb (pd deck)
    text = readlog('pd')
    if text is not None and 'pd_done' in text:
        vdd = float(os.environ.get('SIGNOFF_VDD', '1.2'))
        fbr = sorted(v for (s, j), v in tagged(text, 'fbrise').items() if s == 0 and v > 0)
        if len(fbr) < 2:
            # the divider itself gave no second fb edge: counted in wrong_periods above; the bbpd's
            # figures have no fb to be measured against and are not printed
            print('divider bench: the pd deck\'s divider gave %d fb rises: no bbpd figures (see its'
                  ' wrong periods)' % len(fbr), file=sys.stderr)
            text = None
    if text is not None and 'pd_done' in text:
        offref, offearly = tagged(text, 'offref'), tagged(text, 'offearly')
        pts = []
        for j in range(len(OFFSET_PS)):
            tr, ve = offref.get(j, -1), offearly.get(j, -10)
            if tr <= 0 or ve < -5:
                print('divider bench: offset decision %d not measured' % j, file=sys.stderr)
                ok = False
                continue
            pts.append(((fbr[1] - tr) * 1e12, 1 if ve > vdd / 2 else 0))
        pts.sort()
        # early = 1 (fb first) for phases below the threshold, 0 above it: exactly one change
        changes = [i for i in range(1, len(pts)) if pts[i][1] != pts[i - 1][1]]
        print('divider bench: bbpd offset decisions (fb - ref ps, early): '
              + ', '.join('%+.2f %d' % p for p in pts), file=sys.stderr)
        if len(pts) == len(OFFSET_PS):
            if len(changes) != 1 or pts[0][1] != 1:
                print('divider bench: the bbpd threshold is not bracketed once by the offset copies'
                      ' (%+.0f to %+.0f ps)' % (OFFSET_PS[0], OFFSET_PS[-1]), file=sys.stderr)
                ok = False
            else:
                i = changes[0]
                lines.append('bbpd_offset_ps = %.2f' % (0.5 * (pts[i - 1][0] + pts[i][0])))
                lines.append('bbpd_offset_step_ps = %.2f' % (pts[i][0] - pts[i - 1][0]))
        refr, early = tagged(text, 'signref'), tagged(text, 'signearly')
        errs, used = 0, 0
        for j in range(len(SIGN_PLAN)):
            tref, ve = refr.get(j, -1), early.get(j, -10)
            if tref <= 0 or ve < -5:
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
    if acc['first']:
        worst = max(acc['first'])
        print('divider bench: the worst first fb edge after a release: %s' % worst[2], file=sys.stderr)
        lines.append('first_edge_error_ps = %.1f' % (worst[0] * 1e12))
        lines.append('first_edge_error_tdco = %.3f' % max(f[1] for f in acc['first']))
    lines.append('restart_misses = %d' % acc['misses'])
    lines.append('restart_periods_wrong = %d' % acc['restart_wrong'])
    for ln in lines:
        print(ln)
    if not ok:
        return 1
    # the two rows' figures, once, at the end
    print('period_error_ps = %.3f' % acc['worst'])
    print('wrong_periods = %d' % acc['wrong'])
    return 0


# The short test (benches/divider/short.sh; the pointer fault's own test): the top deck's first
# part alone, slots 0 and 1, (16,0) then (16,7) and (16,1) in fractional mode, the cases where the
# pointer hops through every tap; the same deck, measures and judgement as the bench's.
SHORT_PART = ('top', 0)


def short_decks():
    c = corner()
    restart_deck(c, SHORT_PART[0])
    print(part_names(SHORT_PART[0])[SHORT_PART[1]])


def short_figures():
    c = corner()
    deck, j = SHORT_PART
    name = part_names(deck)[j]
    text = readlog(name)
    if text is None or 'restart_done' not in text:
        print('divider short test: deck %s did not finish; see %s.log' % (name, name), file=sys.stderr)
        return 1
    acc = dict(wrong=0, worst=0.0, misses=0, restart_wrong=0, first=[])
    lines = []
    ok = True
    for k in part_slots(deck, j):
        ok &= judge_slot(c, deck, k, text, lines, acc)
    for ln in lines:
        print(ln)
    if not ok:
        print('divider short test: a measure is missing; see %s.log' % name, file=sys.stderr)
        return 1
    print('period_error_ps = %.3f' % acc['worst'])
    print('wrong_periods = %d' % acc['wrong'])
    if acc['wrong']:
        print('divider short test: FAILED, %d wrong periods' % acc['wrong'])
        return 1
    print('divider short test: passed, no wrong period')
    return 0


if __name__ == '__main__':
    if sys.argv[1:] == ['decks']:
        decks()
    elif sys.argv[1:] == ['figures']:
        sys.exit(figures())
    elif sys.argv[1:] == ['short-decks']:
        short_decks()
    elif sys.argv[1:] == ['short-figures']:
        sys.exit(short_figures())
    else:
        sys.exit(__doc__)

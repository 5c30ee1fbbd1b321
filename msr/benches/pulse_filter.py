"""D-input pulse filtering of the latches in transparent mode (issue 8, item 6), at every temperature.

The widest pulse on D that does not reach Q (Q stays on its side of VDD/2), for a positive pulse (D at
0, pulse to 1) and a negative one, and the paper's SET pulse filtering ability SPFA = filtered width /
D-to-Q delay (its equation 2; the delay is the mean of the rising and falling D-to-Q delays, Q loaded
with LOAD_FF). The narrower polarity is the latch's filtered width. Pulses: trapezoids with EDGE_PS
edges, width from 50 % to 50 %. A transparent latch returns to D after every pulse, so one transient
carries a train of pulses, each in its own window: a coarse train (COARSE_PS steps) brackets the
widest filtered width, a fine train (RES_PS steps) inside the bracket measures it.
Corners and netlists as the strike bench (msr.benches.strike: extracted when the layout exists).

    python -m msr.benches.pulse_filter [-j N] [--schematic] [cells ...]   (also run by msr.benches.strike)
"""
from pathlib import Path

from msr.benches import deck
from msr.benches.strike import CORNERS, NODES
from msr.common import build_dir, BuildError
from msr.corners import BENCH_CORNERS

EDGE_PS = 10
RES_PS = 1
COARSE_PS = 20
MAX_PS = 1000              # widest pulse tried: a latch filtering more reports "> MAX_PS"
GAP_NS = 1.5               # quiet time after each pulse (Q settles back within it)
LOAD_FF = 5
SPFA_TARGET = 0.725        # the paper's 72.5 %
POLARITIES = {"positive": 0, "negative": 1}     # D's resting level


def _train(rest, widths, vdd, t0=1.0):
    """PWL of D: pulses of `widths` (ps) away from `rest`; returns (source line, [(start, end) ns])."""
    lo, hi = rest * vdd, (1 - rest) * vdd
    pts, wins, t = ["0", f"{lo:g}"], [], t0 * 1000
    for w in widths:
        pts += [f"{t:g}p", f"{lo:g}", f"{t + EDGE_PS:g}p", f"{hi:g}", f"{t + w:g}p", f"{hi:g}",
                f"{t + w + EDGE_PS:g}p", f"{lo:g}"]
        end = t + w + EDGE_PS + GAP_NS * 1000
        wins.append((t, end - 5))
        t = end
    return f"Vd d 0 PWL({' '.join(pts)})", wins, t


def _run(cell, path, corner, name, src, meas, tstop_ps):
    c = BENCH_CORNERS[corner]
    work = build_dir("benches", "pulse_filter", cell, corner, name)
    net, ports = deck.prepare(cell, work, Path(path))
    meas = meas + [f"echo RESULT {' '.join(f'{m.split()[2]} $&{m.split()[2]}' for m in meas[i:i + 20])}"
                   for i in range(0, len(meas), 20)]
    return deck.run(work, "pulse_filter", "pulse_filter.sp", SECTION=c.section, TEMP=c.temp, VDD=c.vdd,
                    NETLIST=net, SOURCES=src, X_DUT=deck.instance("dut", cell, ports, NODES, path),
                    LOAD_FF=LOAD_FF, TSTOP=f"{tstop_ps:g}p", TMAX="20p", MEASURES="\n".join(meas))


def reaches(cell, path, corner, polarity, widths, tag="coarse"):
    """[True if the pulse of that width (ps) moves Q past VDD/2] for each width."""
    rest = POLARITIES[polarity]
    vdd = BENCH_CORNERS[corner].vdd
    src, wins, t_end = _train(rest, widths, vdd)
    fn = "max" if rest == 0 else "min"
    meas = [f"meas tran x{k} {fn} v(q) from={a:g}p to={b:g}p" for k, (a, b) in enumerate(wins)]
    r = _run(cell, path, corner, f"{polarity}_{tag}", src, meas, t_end)
    return [(r[f"x{k}"] > vdd / 2) if rest == 0 else (r[f"x{k}"] < vdd / 2) for k in range(len(widths))]


def filtered_width(cell, path, corner, polarity):
    """Widest filtered pulse (ps, to RES_PS): 0 when even EDGE_PS reaches Q, inf beyond MAX_PS.
    Passes must be monotonic in width (a narrower pulse reaching Q while a wider one does not is an error)."""
    coarse = list(range(EDGE_PS, MAX_PS + 1, COARSE_PS))
    hit = reaches(cell, path, corner, polarity, coarse)
    if not any(hit):
        return float("inf")
    k = hit.index(True)
    if any(not h for h in hit[k:]):
        raise BuildError(build_dir("benches", "pulse_filter", cell, corner), f"{cell} {polarity}: Q reached by "
                         f"{coarse[k]} ps but not by a wider pulse")
    if k == 0:
        return 0.0
    fine = list(range(coarse[k - 1] + RES_PS, coarse[k], RES_PS))
    hit_f = reaches(cell, path, corner, polarity, fine, "fine")
    return float(next((w - RES_PS for w, h in zip(fine, hit_f) if h), coarse[k] - RES_PS))


def d_to_q(cell, path, corner):
    """(rising, falling) D-to-Q delay in ps, transparent, 50 % to 50 %."""
    vdd = BENCH_CORNERS[corner].vdd
    src = f"Vd d 0 PWL(0 0 1000p 0 {1000 + EDGE_PS}p {vdd} 3000p {vdd} {3000 + EDGE_PS}p 0)"
    h = vdd / 2
    meas = [f"meas tran tr trig v(d) val={h} rise=1 targ v(q) val={h} rise=1",
            f"meas tran tf trig v(d) val={h} fall=1 targ v(q) val={h} fall=1"]
    r = _run(cell, path, corner, "delay", src, meas, 5000)
    return r["tr"] * 1e12, r["tf"] * 1e12


def measure(cell, path, corner):
    """{'positive': ps, 'negative': ps, 'rise': ps, 'fall': ps, 'delay': ps, 'width': ps, 'spfa': ratio}."""
    out = {p: filtered_width(cell, path, corner, p) for p in POLARITIES}
    out["rise"], out["fall"] = d_to_q(cell, path, corner)
    out["delay"] = (out["rise"] + out["fall"]) / 2
    out["width"] = min(out[p] for p in POLARITIES)
    out["spfa"] = out["width"] / out["delay"]
    return out


def spfa_problem(m):
    """One line when a measurement's SPFA (measure()) is below SPFA_TARGET, else None."""
    if m["spfa"] < SPFA_TARGET:
        return (f"SPFA {m['spfa']:.1%} < {SPFA_TARGET:.1%}: filters {fmt_ps(m['width'])} ps of "
                f"D-to-Q {m['delay']:.0f} ps")
    return None


def cases(cells, sources, corners=CORNERS):
    return [(cell, *sources[cell], corner) for cell in cells for corner in corners]


def job(item):
    from msr.benches.strike import Done
    cell, path, source, corner = item
    try:
        r = measure(cell, path, corner)
    except BuildError as e:
        return Done(f"error: {e}", None)
    return Done(f"{source}: filters {fmt_ps(r['positive'])} / {fmt_ps(r['negative'])} ps (+/-), "
                f"D-to-Q {r['delay']:.0f} ps, SPFA {r['spfa']:.1%}", r)


def fmt_ps(w):
    return f"> {MAX_PS}" if w == float("inf") else f"{w:.0f}"

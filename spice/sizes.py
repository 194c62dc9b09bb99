"""Per-tap device sizes of the comparator array, read by every generator, bench and drawing."""

from dataclasses import dataclass

TAPS = 31
PTAIL_TAPS = 12          # taps 1..12 on PMOS tails, 13..31 on NMOS tails
DRAWN_TAPS = (1, 12, 13, 31)

# SAMPLING SWITCHES
# Widths (um) of the NMOS and PMOS halves, taps 1 to 31. Each gives about 2.5 kohm at its own
# tap's voltage at ss, 1.62 V and -20 C, from DC on-resistance runs of nfet_01v8_lvt 1/0.15 and
# pfet_01v8_lvt 1/0.35 (1.06 kohm and 730 Mohm at 0.24 V, 13 kohm and 65 kohm at 0.77 V,
# 640 Mohm and 5.6 kohm at 1.56 V). The other half stays at the smallest width. Taps 13 to 15
# keep both halves, because neither conducts well alone there.
SWITCH_NMOS = [0.44, 0.46, 0.5, 0.54, 0.6, 0.68, 0.76, 0.86, 1.06, 1.3, 1.9, 2.8,
               5.2, 8, 1] + [0.42] * 16
SWITCH_PMOS = [0.42] * 12 + [2, 6, 12.5, 9.6, 8, 6.6, 5.7, 5, 4.4, 4, 3.6, 3.4, 3.1, 2.9,
                             2.7, 2.6, 2.5, 2.4, 2.3]
SWITCH_LENGTH_NMOS = 0.15
SWITCH_LENGTH_PMOS = 0.35

# LATCH GRADES
# Both input pairs keep their gate area along the tail's range, so the offset stays put while
# W/L follows the overdrive. Near the crossover the pairs are lvt, run with little overdrive and
# need short, wide devices for current. Towards each range end the input leaves an lvt pair most
# of the supply as overdrive and a gain of 1 to 2, which passes the latch devices' mismatch and
# the drawn couplings to the input nearly whole, so there the pair is standard Vt, running at a
# lower overdrive and a higher gm/Id. Both tails are saturated at the far end of their range,
# where the tail's width sets the integration time.
#   first tap, pair W, pair L, cross-coupled W, cross-coupled L, tail W, pair Vt
PTAIL_GRADES = [
    (1, 24, 0.5, 6, 0.35, 8, "svt"),    # 12 um2 a device, 3.1 mV
    (3, 8, 1.5, 6, 0.35, 8, "lvt"),     # standard Vt takes 2.53 ns at tap 3 and 3.18 ns at tap 4
    (5, 12, 1.0, 6, 0.35, 4, "lvt"),
    (9, 24, 0.5, 6, 0.35, 4, "lvt"),
]
NTAIL_GRADES = [
    (13, 24, 0.3, 8, 0.15, 3, "lvt"),   # 7.2 um2 a device, 2.0 mV
    (19, 16, 0.45, 12, 0.15, 3, "svt"),
    (25, 12, 0.6, 16, 0.15, 4, "svt"),
    (30, 12, 0.6, 24, 0.15, 6, "svt"),  # 16/4 here took tap 30 to 4.55 mV at ss_cold, 10 uW more a tap
]
TAIL_LENGTH = 0.15

# Rail-side cross-coupled pair (PMOS on the NMOS tail, NMOS on the PMOS tail). It ends the
# common-mode swing early, and almost none of its mismatch reaches the input.
RAIL_CROSS = (2, 0.15)

# Reset equalisers across OUTM-OUTP and DM-DP, on while the latch is in reset. Without them the
# NMOS-tail outputs still differ by about 8 mV at the next edge, which tap 31's low gain passes
# to the input as hysteresis. The PMOS-tail latch has none: at tap 1 they moved its hysteresis
# by 0.1 mV and cost 0.2 ns.
EQUALISER = {"n": (1, 0.15), "p": (0, 0.15)}


@dataclass(frozen=True)
class Comparator:
    tap: int
    tail: str            # "p" or "n"
    vt: str              # input pair, "lvt" or "svt"
    pair: tuple          # W, L
    cross: tuple         # W, L of the pair on DM and DP
    tail_switch: tuple   # W, L
    rail_cross: tuple
    equaliser: tuple
    switch_nmos: float
    switch_pmos: float

    @property
    def cell(self):
        """Comparator subcircuit: pentac_cmp_ptail, pentac_cmp_ntail or their _svt cells."""
        return f"pentac_cmp_{self.tail}tail" + ("_svt" if self.vt == "svt" else "")

    @property
    def latch(self):
        """Latch subcircuit: pentac_sa_ptail, pentac_sa_ntail or their _svt cells."""
        return f"pentac_sa_{self.tail}tail" + ("_svt" if self.vt == "svt" else "")

    def params(self):
        """Instance parameters of the comparator cell."""
        return f"wsn={self.switch_nmos:g} wsp={self.switch_pmos:g} {self.latch_params()}"

    def latch_params(self):
        """Instance parameters of the latch cell."""
        return (f"wpair={self.pair[0]:g} lpair={self.pair[1]:g} wcross={self.cross[0]:g} lcross={self.cross[1]:g} "
                f"wtail={self.tail_switch[0]:g}")


def grade(grades, k):
    return [row for row in grades if row[0] <= k][-1]


def comparator(k):
    if not 1 <= k <= TAPS:
        raise ValueError(f"no tap {k}")
    tail = "p" if k <= PTAIL_TAPS else "n"
    _, width, length, cross_width, cross_length, tail_width, vt = grade(PTAIL_GRADES if tail == "p" else NTAIL_GRADES, k)
    return Comparator(k, tail, vt, (width, length), (cross_width, cross_length), (tail_width, TAIL_LENGTH), RAIL_CROSS,
                      EQUALISER[tail], SWITCH_NMOS[k - 1], SWITCH_PMOS[k - 1])


COMPARATORS = [comparator(k) for k in range(1, TAPS + 1)]


def spice_functions():
    """Lines of .func, one for each size, as a function of the tap, for the decks."""
    columns = {
        "switch_nmos": lambda c: c.switch_nmos,
        "switch_pmos": lambda c: c.switch_pmos,
        "pair_w": lambda c: c.pair[0],
        "pair_l": lambda c: c.pair[1],
        "cross_w": lambda c: c.cross[0],
        "cross_l": lambda c: c.cross[1],
        "tail_w": lambda c: c.tail_switch[0],
        "pair_svt": lambda c: int(c.vt == "svt"),
    }
    lines = []
    for name, value in columns.items():
        # runs of equal values, last run as the default
        runs = []
        for c in COMPARATORS:
            if runs and runs[-1][1] == value(c):
                runs[-1][0] = c.tap
            else:
                runs.append([c.tap, value(c)])
        chain = f"{runs[-1][1]:g}"
        for last, size in reversed(runs[:-1]):
            chain = f"(tap < {last + 0.5:g} ? {size:g} : {chain})"
        lines.append(f".func {name}(tap) {{{chain}}}")

    # innermost standard-Vt tap of each tail, where its overdrive is least
    inner = {tail: [c.tap for c in COMPARATORS if c.tail == tail and c.vt == "svt"] for tail in "pn"}
    lines.append(f".param svt_inner_ptail={max(inner['p'])} svt_inner_ntail={min(inner['n'])}")
    return lines

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ocaps.design import DesignError, load  # noqa: E402

# geometry of the kit's mosfet generator with guard 0, topc 1, botc 1 (um)
FINGER_SPACE = 0.29
STRIPE_OFFSET = 0.03
STRIPE_WIDTH = 0.23
DIFF_BOTTOM = 0.44
ROW_EXTRA = 0.88
GATE_PAD_TOP = 0.28

# own wiring (um)
ROW_GAP = 1.0
TAP_STRIP = 0.17
GATE_BAR = 0.6
BUS_GAP = 1.0
BUS_WIDTH = 6.0
NG_BUS_WIDTH = 1.0
STRAP_MARGIN = 0.2
STRAP_SPLIT = 0.45
VIA_MARGIN = 0.1
PTAP_RING = 1.0
DNWELL_MARGIN = 1.6
SUB_RING = 1.6
RING_METAL = 0.5
CONTACT_KEEPOUT = 0.3

# below this length the kit's generator staggers the gate contacts and widens the pitch
SHORTEST_L = 0.3

# sky130::via1_draw paints a box of 0.26 um and up, and adds 0.05 um of metal 2 above and below it and of metal 1
# at its sides, which gives the cut its 0.085 um enclosure
VIA1_BOX = 0.26

# sky130::via1_draw skips a lower box with only a message, which would leave the straps of a narrower finger open
NARROWEST_W = round(2 * (STRAP_MARGIN + STRAP_SPLIT + 2 * VIA_MARGIN + VIA1_BOX), 2)

# sheet resistance of metal 1 and metal 2 in the kit, ohm per square
SHEET_MET = 0.125


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def grow(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def tcl(self):
        return f"box {self.x0:.3f}um {self.y0:.3f}um {self.x1:.3f}um {self.y1:.3f}um"


class SizeError(ValueError):
    def __init__(self, key, reason):
        super().__init__(reason)
        self.key = key


def least_score(scored):
    """Rows of the least score among (score, rows) pairs, the fewer rows on a tie."""
    scored = list(scored)
    if not scored:
        raise ValueError("no row count to pick from")
    for score, rows in scored:
        if not math.isfinite(score):
            raise ValueError(f"score {score} of {rows} rows is not a finite number")
    return min(scored)[1]


def row_count(fingers, w, l):
    # the divisor of the finger count that makes the array nearest to square
    pitch = l + FINGER_SPACE
    row_pitch = w + ROW_EXTRA + ROW_GAP
    scored = []
    for rows in range(1, fingers + 1):
        if fingers % rows:
            continue
        width = fingers // rows * pitch + 2 * (BUS_GAP + BUS_WIDTH)
        height = rows * row_pitch
        scored.append((abs(math.log(width / height)), rows))
    return least_score(scored)


class Pass:
    def __init__(self, w, l, fingers, device="nfet_01v8_lvt"):
        for key, value in (("l", l), ("w", w)):
            if not math.isfinite(value):
                raise SizeError(key, f"must be a finite number, got {value}")
        if l < SHORTEST_L:
            raise SizeError("l", f"{l} um is below {SHORTEST_L} um, the shortest finger this generator draws")
        if w < NARROWEST_W:
            raise SizeError("w", f"{w} um is below {NARROWEST_W} um, the narrowest finger whose straps and vias fit")
        self.w, self.l, self.fingers, self.device = w, l, fingers, device
        self.rows = row_count(fingers, w, l)
        self.per_row = fingers // self.rows
        self.pitch = l + FINGER_SPACE
        self.row_width = 2 * FINGER_SPACE + self.per_row * l + (self.per_row - 1) * FINGER_SPACE
        self.row_height = w + ROW_EXTRA
        self.row_pitch = self.row_height + ROW_GAP
        top = (self.rows - 1) * self.row_pitch + self.row_height
        self.core = Box(-BUS_GAP - BUS_WIDTH, -GATE_BAR, self.row_width + BUS_GAP + BUS_WIDTH, top + GATE_BAR)
        self.ptap = self.core.grow(PTAP_RING)
        self.dnwell = self.ptap.grow(DNWELL_MARGIN)
        self.ntap = self.dnwell.grow(0.03)
        self.sub = self.dnwell.grow(SUB_RING)

    def stripe_center(self, k):
        return STRIPE_OFFSET + STRIPE_WIDTH / 2 + k * self.pitch

    def source_strap(self, y):
        lo = y + DIFF_BOTTOM + STRAP_MARGIN
        return lo, y + DIFF_BOTTOM + self.w / 2 - STRAP_SPLIT

    def drain_strap(self, y):
        return y + DIFF_BOTTOM + self.w / 2 + STRAP_SPLIT, y + DIFF_BOTTOM + self.w - STRAP_MARGIN

    def lines(self):
        out = ["drc off", "snap internal", "load cpldo_pass -force", "select top cell", ""]

        out.append("# finger rows")
        for r in range(self.rows):
            y = r * self.row_pitch
            out += [
                Box(0, y, 0, y).tcl(),
                f"magic::gencell sky130::sky130_fd_pr__{self.device} mp_row{r} "
                f"w {self.w} l {self.l} nf {self.per_row} guard 0 topc 1 botc 1 "
                "full_metal 1 viasrc 100 viadrn 100 viagate 100",
            ]
        out.append("")

        out.append("# gate bars")
        ng_left = self.core.x0
        for r in range(self.rows + 1):
            y = r * self.row_pitch
            lo = y - ROW_GAP - GATE_PAD_TOP if r else -GATE_BAR
            hi = y + GATE_PAD_TOP if r < self.rows else y - ROW_GAP + GATE_BAR
            out += [Box(ng_left, lo, self.row_width - FINGER_SPACE + 0.02, hi).tcl(), "paint metal1"]
        out.append("# p-tap strips between rows, which keep every n-diffusion near a tap")
        for r in range(1, self.rows):
            yc = r * self.row_pitch - ROW_GAP / 2
            out += [Box(self.ptap.x0, yc - TAP_STRIP / 2, self.ptap.x1, yc + TAP_STRIP / 2).tcl(), "sky130::subconn_draw"]
        out += ["# gate bus", Box(ng_left, self.core.y0, ng_left + NG_BUS_WIDTH, self.core.y1).tcl(), "paint metal1", ""]

        out.append("# source and drain straps")
        for r in range(self.rows):
            y = r * self.row_pitch
            s0, s1 = self.source_strap(y)
            d0, d1 = self.drain_strap(y)
            last_source = self.per_row if self.per_row % 2 == 0 else self.per_row - 1
            out += [Box(-BUS_GAP - 0.01, s0, self.stripe_center(last_source) + 0.18, s1).tcl(), "paint metal2"]
            out += [Box(self.stripe_center(1) - 0.18, d0, self.row_width + BUS_GAP + 0.01, d1).tcl(), "paint metal2"]
            for k in range(self.per_row + 1):
                xc = self.stripe_center(k)
                lo, hi = (s0, s1) if k % 2 == 0 else (d0, d1)
                out += [Box(xc - 0.13, lo + VIA_MARGIN, xc + 0.13, hi - VIA_MARGIN).tcl(), "sky130::via1_draw"]
        out.append("")

        out.append("# buses on metal 2")
        vout_bus = Box(self.core.x0, self.ptap.y0 - RING_METAL / 2, self.core.x0 + BUS_WIDTH, self.ptap.y1 + RING_METAL / 2)
        vin_bus = Box(self.core.x1 - BUS_WIDTH, self.ntap.y0 - RING_METAL / 2, self.core.x1, self.ntap.y1 + RING_METAL / 2)
        out += [vout_bus.tcl(), "paint metal2", vin_bus.tcl(), "paint metal2", ""]

        out.append("# deep n-well with its n-tap ring")
        out += [self.dnwell.tcl(), "sky130::deep_nwell_draw"]
        out += self.metal_ring(self.ntap)
        out.append("# p-tap ring in the isolated p-well")
        out += [self.ptap.tcl(), "sky130::subconn_guard_draw"]
        out += self.metal_ring(self.ptap)
        out.append("# substrate ring")
        out += [self.sub.tcl(), "sky130::subconn_guard_draw"]
        out += self.metal_ring(self.sub)
        out.append("")

        out.append("# bus to ring vias")
        for y in (self.ptap.y0, self.ptap.y1):
            out += [Box(vout_bus.x0 + 0.2, y - 0.13, vout_bus.x1 - 0.2, y + 0.13).tcl(), "sky130::via1_draw"]
        for y in (self.ntap.y0, self.ntap.y1):
            out += [Box(vin_bus.x0 + 0.2, y - 0.13, vin_bus.x1 - 0.2, y + 0.13).tcl(), "sky130::via1_draw"]
        out.append("")

        out.append("# ports")
        mid = (self.core.y0 + self.core.y1) / 2
        for name, layer, x, order in (
            ("VIN", "metal2", (vin_bus.x0 + vin_bus.x1) / 2, 1),
            ("NG", "metal1", ng_left + NG_BUS_WIDTH / 2, 2),
            ("VOUT", "metal2", (vout_bus.x0 + vout_bus.x1) / 2, 3),
        ):
            out += self.port(name, layer, Box(x - 0.1, mid - 0.1, x + 0.1, mid + 0.1), order)
        out += self.port("VSS", "metal1", Box(self.sub.x0 - 0.1, mid - 0.1, self.sub.x0 + 0.1, mid + 0.1), 4)
        out.append("")
        return out

    def metal_ring(self, ring):
        half = RING_METAL / 2
        sides = (
            Box(ring.x0 - half, ring.y0 - half, ring.x1 + half, ring.y0 + half),
            Box(ring.x0 - half, ring.y1 - half, ring.x1 + half, ring.y1 + half),
            Box(ring.x0 - half, ring.y0 - half, ring.x0 + half, ring.y1 + half),
            Box(ring.x1 - half, ring.y0 - half, ring.x1 + half, ring.y1 + half),
        )
        cuts = (
            Box(ring.x0 + CONTACT_KEEPOUT, ring.y0 - 0.085, ring.x1 - CONTACT_KEEPOUT, ring.y0 + 0.085),
            Box(ring.x0 + CONTACT_KEEPOUT, ring.y1 - 0.085, ring.x1 - CONTACT_KEEPOUT, ring.y1 + 0.085),
            Box(ring.x0 - 0.085, ring.y0 + CONTACT_KEEPOUT, ring.x0 + 0.085, ring.y1 - CONTACT_KEEPOUT),
            Box(ring.x1 - 0.085, ring.y0 + CONTACT_KEEPOUT, ring.x1 + 0.085, ring.y1 - CONTACT_KEEPOUT),
        )
        out = []
        for side in sides:
            out += [side.tcl(), "paint metal1"]
        for cut in cuts:
            out += [cut.tcl(), "paint mcon"]
        return out

    def port(self, name, layer, box, order):
        return [box.tcl(), f"label {name} c {layer}", f"port make {order}", "port class inout", "port use signal"]

    def strap_drop_mv(self, current_ma=10.0):
        """Mean source-side drop of the straps and the VOUT bus at the given drain current."""
        row_current = current_ma / self.rows
        s0, s1 = self.source_strap(0)
        strap = SHEET_MET * self.row_width / (s1 - s0) * row_current / 3
        half_bus = (self.core.y1 - self.core.y0) / 2
        bus = SHEET_MET * half_bus / BUS_WIDTH * current_ma / 2 / 3
        return strap + bus


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Magic Tcl of the pass device MP")
    parser.add_argument("design", nargs="?", default="designs/cpldo.toml")
    parser.add_argument("--tcl", default="build/layout/cpldo_pass.tcl")
    parser.add_argument("--gds", default="build/gds/cpldo_pass.gds")
    parser.add_argument("--drop-mv", action="store_true", help="print the hand strap drop at 10 mA in mV and write nothing")
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
    except DesignError as error:
        print(error, file=sys.stderr)
        return 1

    mp = design.mp
    try:
        layout = Pass(mp.w, mp.l, mp.fingers, mp.device)
    except SizeError as error:
        print(f"{args.design}: mp.{error.key}: {error}", file=sys.stderr)
        return 1
    if args.drop_mv:
        print(f"{layout.strap_drop_mv():.4f}")
        return 0

    lines = layout.lines()
    lines += ["select top cell", f"gds write {args.gds}", "quit -noprompt"]
    tcl = Path(args.tcl)
    tcl.parent.mkdir(parents=True, exist_ok=True)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text("\n".join(lines) + "\n")
    print(f"{tcl}: {layout.rows} rows of {layout.per_row} fingers, strap drop {layout.strap_drop_mv():.2f} mV at 10 mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import Canvas, PAD, WIRE, gate_pad, main, make_mos, ntap, ptap, run_column  # noqa: E402

TOP = "pmos_sf"
SCHEMATICS = ["cells/pmos_sf.spice"]
OUTPUT = "build/gds/pmos_sf.gds"

WELL_GAP = 2.45      # active to active across the two wells: NW.b1 of 1.8 um plus each PCell's 0.31 um of well
TIE_RISE = 0.50      # from a device's top to the centre of its well tie
TIE_WELL = 0.45      # n-well beyond the tie strip, over NW.e
PTAP_DROP = 1.40     # from the devices' bottom to the substrate tie, past the gate pads and pSD.b
EDGE = 0.50          # from the outermost tie to the cell's edge, where the Metal2 pins end


def draw(devices, ports):
    canvas = Canvas(TOP)
    if sorted(devices) != ["XMF", "XMS"]:
        raise SystemExit("the floor plan places XMF and XMS only, not " + ", ".join(sorted(devices)))
    follower, source = devices["XMF"], devices["XMS"]
    vss, net_in, net_out = follower.drain, follower.gate, follower.source
    vbp_sf, vdd = source.gate, source.source
    if follower.nets[3] != net_out or source.drain != net_out or source.nets[3] != vdd:
        raise SystemExit("the floor plan needs XMF's body on its source and XMS's drain on out")

    # follower with its drain on the left, source facing the current source's drain across the well gap
    mf = make_mos(canvas, follower, 0.0, 0.0, drain_first=True)
    ms = make_mos(canvas, source, mf.right + WELL_GAP, 0.0, drain_first=True)
    out_y = min(mf.top, ms.top) / 2
    canvas.hwire("m1", mf.columns[1].x0, ms.columns[0].x1, out_y)

    # well ties above each device, the follower's on out and the source's on vdd
    for mos, column in ((mf, mf.columns[1]), (ms, ms.columns[1])):
        tie_y = mos.top + TIE_RISE
        ntap(canvas, mos.left, mos.right, tie_y)
        run_column(canvas, column, tie_y)
        canvas.rect("nwell", mos.left - 0.31, mos.bottom, mos.right + 0.31, tie_y + 0.15 + TIE_WELL)
    top = max(mf.top, ms.top) + TIE_RISE + 0.15 + TIE_WELL + EDGE

    # substrate tie below both wells, on the follower's drain
    ptap_y = -PTAP_DROP
    ptap(canvas, mf.left - 0.4, ms.right + 0.4, ptap_y)
    run_column(canvas, mf.columns[0], ptap_y)
    bottom = ptap_y - EDGE
    canvas.pin(vss, "m1", db.DBox(mf.left - 0.4, ptap_y - 0.15, mf.left, ptap_y + 0.15))

    # gates from pads under the devices down to the bottom edge on Metal2
    for mos in (mf, ms):
        x0, x1 = gate_pad(canvas, mos, "bottom", -0.45)
        x = (x0 + x1) / 2
        canvas.via(x, -0.45, "m1", "m2")
        canvas.vwire("m2", x, bottom, -0.45)
        canvas.pin(mos.gate_net, "m2", db.DBox(x - WIRE / 2, bottom, x + WIRE / 2, bottom + 0.4))

    # out and vdd up to the top edge on Metal2
    out_x = (mf.right + ms.left) / 2
    vdd_x = ms.columns[1].x
    vdd_y = ms.top + TIE_RISE
    canvas.via(out_x, out_y, "m1", "m2")
    canvas.via(vdd_x, vdd_y, "m1", "m2", lower_pad=PAD["m1"])
    for net, x, y in ((net_out, out_x, out_y), (vdd, vdd_x, vdd_y)):
        canvas.vwire("m2", x, y, top)
        canvas.pin(net, "m2", db.DBox(x - WIRE / 2, top - 0.4, x + WIRE / 2, top))

    canvas.write_pins(ports)
    return canvas


if __name__ == "__main__":
    main(TOP, SCHEMATICS, OUTPUT, draw)

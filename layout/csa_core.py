import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

from drawing import (  # noqa: E402
    Canvas, MIM_MARGIN, PAD, SPACE, UNIT_GAP, VIA4_CLEAR, WIRE, active_box, bottom_plate_tab, bridge, build_row,
    centroid, finger_width, gate_middle, gate_pad, landing_reach, make_mim, make_mos, mos_cell, ntap,
    ptap, row_centre, row_gates, row_tracks, run_column, stub, tie_dummy, top_plate_exit,
    top_plate_inset, main,
)

TOP = "csa_core"
SCHEMATICS = ["cells/csa_core.spice", "cells/csa_amp.spice", "cells/krum_fb.spice"]
OUTPUT = "build/gds/csa_core.gds"

INPUT_RISE = 1.00    # from the md track to the input track, which keeps their coupling small
INPUT_CLEAR = 2.00   # from the input track to the capacitor plates beside it, since that coupling adds to Cf
TAIL_PITCH = 1.00    # the tails apart, since their coupling bypasses the degeneration device


# the core

def draw(devices, ports):
    canvas = Canvas(TOP)
    placed = ["XMK1", "XMK2", "XMD", "XMC", "XM1", "XM2", "XM3", "XM4", "XMR", "XMRA", "XMRB", "XCF", "XCH"]
    if missing := [name for name in placed if name not in devices]:
        raise SystemExit("the floor plan places " + ", ".join(missing) + ", which the schematic lacks")
    leads = [device for name, device in devices.items() if name not in placed and device.kind == "cmim"]
    if unplaced := [name for name, device in devices.items() if name not in placed and device.kind != "cmim"]:
        raise SystemExit(", ".join(unplaced) + " has no place in the floor plan")
    mk1, mk2, md, mc, m1, m2, m3, m4, mr, mra, mrb, cf, ch = (devices[name] for name in placed)
    vss, vdd = mk1.nets[3], md.nets[3]
    net_in, net_fb, net_md, net_out = mk1.drain, mk2.gate, mk2.drain, m2.drain
    tail_a, tail_b = mk1.source, mk2.source

    def size(device, width=None):
        """Active width and height of a device's PCell, or of a finger of it."""
        box = active_box(mos_cell(canvas, device, device.w if width is None else width), canvas)
        return box.width(), box.height()

    # heights, both rows under the md and input tracks
    ptap_y = 0.6
    deg_bar_y = ptap_y + 0.55
    deg_y = deg_bar_y + 0.40
    deg_height = max(size(device)[1] for device in (mr, mra, mrb))
    pair_height = size(mk1, finger_width(mk1))[0]
    mirror_height = size(md, finger_width(md))[0]
    mirror_ntap = 1.0
    rows_top = max(deg_y + deg_height + 0.6 + TAIL_PITCH + 0.45 + pair_height, mirror_ntap + 0.5 + mirror_height)
    pair_y = rows_top - pair_height
    tails = {tail_a: pair_y - 0.45, tail_b: pair_y - 0.45 - TAIL_PITCH}
    md_y = rows_top + 0.45
    in_y = md_y + INPUT_RISE
    amp_y = in_y + 1.0
    cf_y = in_y + WIRE / 2 + INPUT_CLEAR + MIM_MARGIN

    # widths, capacitor strip on the left
    strip_x = 1.2
    landing_x = strip_x + max(device.w for device in [cf, *leads]) + landing_reach()
    trunk_x = landing_x + 0.6
    row_x = trunk_x + 1.0

    # pair row, MK1 outside and MK2 inside
    pair = build_row(canvas, centroid(mk1, mk2), row_x, pair_y, vss)
    middle, half = gate_middle(pair)
    offset = max(0.45, min(1.0, half - 0.35))
    vref_y, fb_y = middle - offset, middle + offset
    row_gates(canvas, pair, {mk1.gate: vref_y, mk2.gate: fb_y})
    pair_centre = row_centre(pair)
    tie_dummy(canvas, pair[-1], "right", ptap_y)
    vss_x = tie_dummy(canvas, pair[0], "left", ptap_y)
    ptap(canvas, pair[0].left - 0.6, pair[-1].right + 0.6, ptap_y)
    canvas.pin(vss, "m1", db.DBox(pair[0].left - 0.6, ptap_y - 0.15, pair[0].left, ptap_y + 0.15))

    # vref_k leaves the middle of the pair downwards, fb towards the capacitors
    canvas.via(pair_centre, vref_y, "m1", "m3")
    canvas.vwire("m3", pair_centre, 0.0, vref_y)
    canvas.pin(mk1.gate, "m3", db.DBox(pair_centre - WIRE / 2, 0.0, pair_centre + WIRE / 2, 0.4))
    canvas.via(pair_centre, fb_y, "m1", "m4")
    canvas.hwire("m4", trunk_x - WIRE / 2, pair_centre, fb_y)

    # mirror row, MC outside and MD inside, sources on the well tie
    mirror = build_row(canvas, centroid(mc, md), pair[-1].right + 2.4, rows_top - mirror_height, vdd)
    hold_y = gate_middle(mirror)[0]
    row_gates(canvas, mirror, {md.gate: hold_y})
    row_tracks(canvas, pair + mirror, {net_md: md_y, net_in: in_y}, {net_in: (0.0, None)})
    mirror_centre = row_centre(mirror)
    canvas.via(mirror_centre, hold_y, "m1", "m2")
    canvas.vwire("m2", mirror_centre, hold_y, md_y)
    for finger in mirror:
        if not finger.dummy:
            stub(canvas, finger.columns[0], mirror_ntap, via=False)
    for finger, side in ((mirror[0], "left"), (mirror[-1], "right")):
        tie_dummy(canvas, finger, side, mirror_ntap)
    canvas.rect("psd", mirror[0].left - 0.3, mirror[0].bottom - 0.18, mirror[-1].right + 0.3, rows_top + 0.18)

    # degeneration below the right half of the pair, gates on one bar at the bottom
    deg_a = make_mos(canvas, mra, pair_centre + 1.0, deg_y + (deg_height - size(mra)[1]) / 2, drain_first=True)
    deg_r = make_mos(canvas, mr, deg_a.right + UNIT_GAP, deg_y + (deg_height - size(mr)[1]) / 2, drain_first=True)
    deg_b = make_mos(canvas, mrb, deg_r.right + UNIT_GAP, deg_y + (deg_height - size(mrb)[1]) / 2)
    for mos in (deg_a, deg_r, deg_b):
        gate_pad(canvas, mos, "bottom", deg_bar_y)
    first, last = deg_a.columns[0], deg_b.columns[-1]
    run_column(canvas, first, deg_bar_y)
    run_column(canvas, last, deg_bar_y)
    canvas.hwire("m1", first.x0, last.x1, deg_bar_y, 0.30)
    canvas.via(last.x, deg_bar_y, "m1", "m2")
    canvas.vwire("m2", last.x, 0.0, deg_bar_y)
    canvas.pin(mr.gate, "m2", db.DBox(last.x - WIRE / 2, 0.0, last.x + WIRE / 2, 0.4))
    for one, other in ((deg_a.columns[-1], deg_r.columns[0]), (deg_r.columns[-1], deg_b.columns[0])):
        bridge(canvas, one, other)
    # Metal3 up to the tail tracks, clear of the pair's Metal1 stubs coming down to them
    reach = {}
    for column in deg_r.columns:
        y = tails[column.net]
        canvas.via(column.x, column.y1 - 0.2, "m1", "m3")
        canvas.vwire("m3", column.x, column.y1 - 0.2, y)
        canvas.via(column.x, y, "m2", "m3", lower_pad=WIRE)
        reach[column.net] = (0.0, column.x + PAD["m2"] / 2)
    row_tracks(canvas, pair, tails, reach)

    # amplifier above the tracks, its input gate dropping onto the input track
    amp1 = make_mos(canvas, m1, row_x, amp_y)
    amp2 = make_mos(canvas, m2, amp1.right + 0.5, amp_y)
    well_left = amp2.right + 0.41
    amp4 = make_mos(canvas, m4, well_left + 0.31, amp_y, drain_first=True)
    amp3 = make_mos(canvas, m3, amp4.right + 0.5, amp_y, drain_first=True)
    bridge(canvas, amp1.columns[-1], amp2.columns[0])
    out_x, out_y = bridge(canvas, amp2.columns[-1], amp4.columns[0])
    bridge(canvas, amp4.columns[-1], amp3.columns[0])
    canvas.rect("psd", amp4.left - 0.18, amp_y - 0.3, amp3.right + 0.18, max(amp4.top, amp3.top) + 0.3)

    x0, x1 = gate_pad(canvas, amp1, "bottom", amp_y - 0.4)
    canvas.via((x0 + x1) / 2, amp_y - 0.4, "m1", "m2")
    canvas.vwire("m2", (x0 + x1) / 2, in_y, amp_y - 0.4)

    # Ch over the devices from the bottom up, as long as it reaches past the md track, and far enough
    # right that its top plate keeps TM1.b from the landings in the strip
    inset = top_plate_inset(canvas, ch)
    hold_x = landing_x + PAD["tm1"] / 2 + max(0.6, 1.64 - inset) + 0.05
    hold = make_mim(canvas, ch, hold_x, max(0.9, md_y + 1.5 - ch.l))
    pad_y = max(mos.top for mos in (amp1, amp2, amp3, amp4)) + 0.4
    tap_y = pad_y + 0.55
    block_top = max(tap_y + 0.7, hold.plate.top + 0.3, cf_y + cf.l + VIA4_CLEAR + PAD["m5"] + 0.3)
    gate_pins = []
    for mos in (amp2, amp4, amp3):
        x0, x1 = gate_pad(canvas, mos, "top", pad_y)
        gate_pins.append(((x0 + x1) / 2, pad_y, mos.gate_net))
    for x, y, net in [*gate_pins, (out_x, out_y, net_out)]:
        canvas.via(x, y, "m1", "m2")
        canvas.vwire("m2", x, y, block_top)
        canvas.pin(net, "m2", db.DBox(x - WIRE / 2, block_top - 0.4, x + WIRE / 2, block_top))

    ptap(canvas, vss_x - 0.2, amp2.right + 0.1, tap_y)
    canvas.vwire("m1", vss_x, ptap_y, tap_y)
    run_column(canvas, amp1.columns[0], tap_y)
    ntap(canvas, amp4.left - 0.05, amp3.right + 0.05, tap_y)
    run_column(canvas, amp3.columns[-1], tap_y)
    canvas.rect("nwell", well_left, amp_y - 0.5, amp3.right + 0.31, tap_y + 0.45)

    # Ch's top plate lands on the md track past its right edge
    md_landing = top_plate_exit(canvas, hold, md_y, "m2")
    canvas.hwire("m2", mirror_centre, md_landing + PAD["m2"] / 2, md_y)
    vdd_x = max(md_landing + 0.8, mirror[-1].right + 0.9)
    right_x = vdd_x + 0.8

    # vdd ties, Ch's bottom plate and pin on one Metal4 line
    ntap(canvas, mirror[0].left - 0.8, max(mirror[-1].right + 0.8, vdd_x + 0.2), mirror_ntap)
    canvas.rect("nwell", mirror[0].left - 1.1, mirror_ntap - 0.4, max(mirror[-1].right + 1.1, vdd_x + 0.45),
                rows_top + 0.31)
    canvas.via(vdd_x, mirror_ntap, "m1", "m4")
    canvas.via(amp3.columns[-1].x, tap_y, "m1", "m4")
    canvas.hwire("m4", amp3.columns[-1].x, right_x, tap_y)
    canvas.vwire("m4", vdd_x, mirror_ntap, tap_y)
    tab_y = (mirror_ntap + md_y) / 2
    if tab_y < hold.plate.bottom + PAD["m5"] / 2:
        tab_y = md_y + 1.2
    canvas.rect("m5", hold.plate.right - 0.1, tab_y - PAD["m5"] / 2, vdd_x + PAD["m5"] / 2, tab_y + PAD["m5"] / 2)
    canvas.via(vdd_x, tab_y, "m4", "m5")
    canvas.pin(vdd, "m4", db.DBox(right_x - 0.4, tap_y - WIRE / 2, right_x, tap_y + WIRE / 2))

    # capacitor strip
    # the input track runs under no bottom plate, with Cf just above it and the lead capacitors below
    feedback = make_mim(canvas, cf, strip_x, cf_y)
    centre = feedback.y + cf.l / 2
    landing = top_plate_exit(canvas, feedback, centre, "m2")
    canvas.vwire("m2", landing, in_y, centre + PAD["m2"] / 2)
    tab = bottom_plate_tab(canvas, feedback, strip_x + cf.w / 2, "m4", side="top")
    canvas.hwire("m4", 0.0, trunk_x + WIRE / 2, tab)
    canvas.pin(net_fb, "m4", db.DBox(0.0, tab - WIRE / 2, 0.4, tab + WIRE / 2))
    low, cursor = fb_y, in_y - WIRE / 2 - INPUT_CLEAR - MIM_MARGIN
    for index, device in enumerate(leads):
        lead = make_mim(canvas, device, strip_x, cursor - device.l)
        plate_net, bottom_net = device.nets
        if plate_net != net_fb or bottom_net not in tails:
            raise SystemExit(f"{device.name}: a lead capacitor runs from {net_fb} to a tail")
        centre = lead.y + lead.l / 2
        landing = top_plate_exit(canvas, lead, centre, "m4")
        canvas.hwire("m4", landing, trunk_x + WIRE / 2, centre)
        x = min(strip_x + 0.35 + 0.8 * index, lead.plate.right - PAD["m5"] / 2)
        y = bottom_plate_tab(canvas, lead, x, "m3")
        # a short run between the two via pads is drawn at pad width, which leaves no notch
        short = abs(y - tails[bottom_net]) < PAD["m3"] + 2 * SPACE
        canvas.vwire("m3", x, min(y, tails[bottom_net]), max(y, tails[bottom_net]),
                     width=PAD["m3"] if short else WIRE)
        canvas.via(x, tails[bottom_net], "m2", "m3", lower_pad=WIRE)
        low = min(low, centre)
        cursor = y - PAD["m5"] / 2 - SPACE - MIM_MARGIN
    canvas.vwire("m4", trunk_x, low - WIRE / 2, tab + WIRE / 2)

    # pins on the left edge
    canvas.pin(net_in, "m2", db.DBox(0.0, in_y - WIRE / 2, 0.4, in_y + WIRE / 2))
    for net, y in tails.items():
        canvas.pin(net, "m2", db.DBox(0.0, y - WIRE / 2, 0.4, y + WIRE / 2))

    canvas.write_pins(ports)
    return canvas


if __name__ == "__main__":
    main(TOP, SCHEMATICS, OUTPUT, draw)

"""Reference-to-current bias: an nfet-input OTA holds the top of Rref at vref through a pfet pass device, whose copies feed ibias_ring and ibias_sel."""

import sys

import hdl21 as h

from generators import devices


def lo_bias(sizes):
    bias = sizes["bias"]

    @h.module
    class LoBias:
        vref, ibias_ring, ibias_sel, vdd, vss = h.Inouts(5)
        rtop, gate, mirror, tail, nbias, zero = h.Signals(6)

        # OTA TAIL from a resistor off vdd, so it has no zero-current state
        tail_res = devices.resistor(bias["tail_res"])(p=vdd, n=nbias, b=vss)
        tail_bias = devices.nfet(bias["tail_bias"])(d=nbias, g=nbias, s=vss, b=vss)
        tail_source = devices.nfet(bias["tail"])(d=tail, g=nbias, s=vss, b=vss)

        # OTA: rtop on the diode side, so the pass gate rises with rtop
        pair_fb = devices.nfet(bias["pair"])(d=mirror, g=rtop, s=tail, b=vss)
        pair_ref = devices.nfet(bias["pair"])(d=gate, g=vref, s=tail, b=vss)
        load_fb = devices.pfet(bias["load"])(d=mirror, g=mirror, s=vdd, b=vdd)
        load_ref = devices.pfet(bias["load"])(d=gate, g=mirror, s=vdd, b=vdd)

        # PASS DEVICE AND COPIES
        pass_device = devices.pfet(bias["pass"])(d=rtop, g=gate, s=vdd, b=vdd)
        copy_ring = devices.pfet(bias["copy_ring"])(d=ibias_ring, g=gate, s=vdd, b=vdd)
        copy_sel = devices.pfet(bias["copy_sel"])(d=ibias_sel, g=gate, s=vdd, b=vdd)

        # COMPENSATION
        # A Miller capacitor across the pass device, with a series resistor that moves its zero into the
        # left half plane. The bottom plate sits on the resistor side, away from rtop.
        comp_res = devices.resistor(bias["comp_res"])(p=gate, n=zero, b=vss)
        comp_cap = devices.mim(bias["comp_cap"], bias["comp_cap"]["units"])(c0=rtop, c1=zero)

    # REFERENCE RESISTOR in equal segments
    rref = bias["rref"]
    nodes = [LoBias.rtop] + [LoBias.add(h.Signal(name=f"rref{k}")) for k in range(1, rref["segments"])] + [LoBias.vss]
    for k in range(rref["segments"]):
        LoBias.add(devices.resistor(rref)(p=nodes[k], n=nodes[k + 1], b=LoBias.vss), name=f"rref_{k}")

    LoBias.name = "lo_bias"
    return LoBias


if __name__ == "__main__":
    devices.write(lo_bias(devices.load_sizes(sys.argv[1])), sys.argv[2])

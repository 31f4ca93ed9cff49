"""One slice of the trim bank: binary-weighted cap_mim_m3_1 branches from a ring node, each switched to vss by an nfet."""

import sys

import hdl21 as h

from generators import devices


def trim_bank(sizes):
    trim = sizes["trim"]
    weights = trim["weights"]
    bank = h.Module(name="trim_bank")
    node = bank.add(h.Inout(name="node"))
    bits = [bank.add(h.Inout(name=f"trim{k}")) for k in range(len(weights))]
    vss = bank.add(h.Inout(name="vss"))

    # Top plates on the node, so the bottom plate's parasitic sits on the switch side. A switch of two
    # fingers shares its drain, as the layout draws it.
    for k, (weight, fingers) in enumerate(zip(weights, trim["switch"]["fingers"])):
        bottom = bank.add(h.Signal(name=f"bottom{k}"))
        bank.add(devices.mim(trim["unit"], weight)(c0=node, c1=bottom), name=f"cap{k}")
        switch = devices.nfet({**trim["switch"], "w_finger": weight * trim["switch"]["w_finger"] / fingers}, fingers, shared=fingers)
        bank.add(switch(d=bottom, g=bits[k], s=vss, b=vss), name=f"switch{k}")
    return bank


if __name__ == "__main__":
    devices.write(trim_bank(devices.load_sizes(sys.argv[1])), sys.argv[2])

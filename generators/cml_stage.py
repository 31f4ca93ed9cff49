"""CML delay stage: nfet pair, two res_xhigh_po loads, nfet tail on nbias."""

import sys

import hdl21 as h

from generators import devices


def cml_stage(sizes):
    stage = sizes["stage"]

    @h.module
    class CmlStage:
        inp, inn, outp, outn, nbias, vdd, vss = h.Inouts(7)
        tail = h.Signal()

        pair_p = devices.nfet(stage["pair"], shared=2)(d=outn, g=inp, s=tail, b=vss)
        pair_n = devices.nfet(stage["pair"], shared=2)(d=outp, g=inn, s=tail, b=vss)
        load_p = devices.resistor(stage["load"])(p=vdd, n=outp, b=vss)
        load_n = devices.resistor(stage["load"])(p=vdd, n=outn, b=vss)
        source = devices.nfet(stage["tail"])(d=tail, g=nbias, s=vss, b=vss)

    CmlStage.name = "cml_stage"
    return CmlStage


if __name__ == "__main__":
    devices.write(cml_stage(devices.load_sizes(sys.argv[1])), sys.argv[2])

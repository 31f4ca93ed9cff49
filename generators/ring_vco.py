"""Eight-stage CML ring closed through a crossed link, a trim bank slice on every node, and the tail mirror input on ibias."""

import sys

import hdl21 as h

from generators import devices
from generators.cml_stage import cml_stage
from generators.trim_bank import trim_bank


def ring_vco(sizes):
    stages = sizes["stages"]
    stage, slice_ = cml_stage(sizes), trim_bank(sizes)
    ring = h.Module(name="ring_vco")
    p = [ring.add(h.Inout(name=f"p{k}")) for k in range(stages)]
    n = [ring.add(h.Inout(name=f"n{k}")) for k in range(stages)]
    trim = [ring.add(h.Inout(name=f"trim{k}")) for k in range(len(sizes["trim"]["weights"]))]
    ibias, vdd, vss = (ring.add(h.Inout(name=name)) for name in ("ibias", "vdd", "vss"))
    bits = {f"trim{k}": bit for k, bit in enumerate(trim)}

    # The last stage closes into the first with p and n crossed
    for k in range(stages):
        inp, inn = (p[k - 1], n[k - 1]) if k else (n[-1], p[-1])
        ring.add(stage(inp=inp, inn=inn, outp=p[k], outn=n[k], nbias=ibias, vdd=vdd, vss=vss), name=f"stage{k}")
        ring.add(slice_(node=p[k], vss=vss, **bits), name=f"trim_p{k}")
        ring.add(slice_(node=n[k], vss=vss, **bits), name=f"trim_n{k}")

    ring.add(devices.nfet(sizes["ring"]["mirror"])(d=ibias, g=ibias, s=vss, b=vss), name="mirror")
    return ring


if __name__ == "__main__":
    devices.write(ring_vco(devices.load_sizes(sys.argv[1])), sys.argv[2])

"""Two-stage phase selector: I, Q and dummy banks of tail-switched pairs on the ring phases, then the sign pairs of each channel."""

import sys

import hdl21 as h

from generators import devices

PHASES = 8
BANKS = ("i", "q", "d")


def sel_pair(sizes):
    """One stage 1 pair with its neutralisers, tail switch and tail. Each neutraliser copies the pair's
    Cgd from one input to the opposite output, with its source on vdd so that it stays off."""
    first = sizes["selector"]["stage1"]

    @h.module
    class SelPair:
        inp, inn, outp, outn, sel, ibias, vdd, vss = h.Inouts(8)
        common, tail = h.Signals(2)

        pair_p = devices.nfet(first["pair"])(d=outn, g=inp, s=common, b=vss)
        pair_n = devices.nfet(first["pair"])(d=outp, g=inn, s=common, b=vss)
        neutral_p = devices.nfet(first["neutraliser"])(d=outp, g=inp, s=vdd, b=vss)
        neutral_n = devices.nfet(first["neutraliser"])(d=outn, g=inn, s=vdd, b=vss)
        switch = devices.nfet(first["switch"])(d=common, g=sel, s=tail, b=vss)
        source = devices.nfet(first["tail"])(d=tail, g=ibias, s=vss, b=vss)

    SelPair.name = "sel_pair"
    return SelPair


def sign_pair(sizes):
    """One stage 2 pair with its tail switch and tail."""
    second = sizes["selector"]["stage2"]

    @h.module
    class SignPair:
        inp, inn, outp, outn, sel, ibias, vdd, vss = h.Inouts(8)
        common, tail = h.Signals(2)

        pair_p = devices.nfet(second["pair"])(d=outn, g=inp, s=common, b=vss)
        pair_n = devices.nfet(second["pair"])(d=outp, g=inn, s=common, b=vss)
        switch = devices.nfet(second["switch"])(d=common, g=sel, s=tail, b=vss)
        source = devices.nfet(second["tail"])(d=tail, g=ibias, s=vss, b=vss)

    SignPair.name = "sign_pair"
    return SignPair


def sel_nor(sizes):
    logic = sizes["selector"]["logic"]

    @h.module
    class SelNor:
        a, b, y, vdd, vss = h.Inouts(5)
        stack = h.Signal()

        pull_a = devices.pfet_standard(logic["pfet"])(d=stack, g=a, s=vdd, b=vdd)
        pull_b = devices.pfet_standard(logic["pfet"])(d=y, g=b, s=stack, b=vdd)
        drop_a = devices.nfet(logic["nfet"])(d=y, g=a, s=vss, b=vss)
        drop_b = devices.nfet(logic["nfet"])(d=y, g=b, s=vss, b=vss)

    SelNor.name = "sel_nor"
    return SelNor


def sel_inv(sizes):
    logic = sizes["selector"]["logic"]

    @h.module
    class SelInv:
        a, y, vdd, vss = h.Inouts(4)

        pull = devices.pfet_standard(logic["pfet"])(d=y, g=a, s=vdd, b=vdd)
        drop = devices.nfet(logic["nfet"])(d=y, g=a, s=vss, b=vss)

    SelInv.name = "sel_inv"
    return SelInv


def phase_sel(sizes):
    selector = sizes["selector"]
    first, second = sel_pair(sizes), sign_pair(sizes)
    nor, inverter = sel_nor(sizes), sel_inv(sizes)
    cell = h.Module(name="phase_sel")
    p = [cell.add(h.Inout(name=f"p{k}")) for k in range(PHASES)]
    n = [cell.add(h.Inout(name=f"n{k}")) for k in range(PHASES)]
    sel_i = [cell.add(h.Inout(name=f"sel_i{k}")) for k in range(PHASES)]
    sel_q = [cell.add(h.Inout(name=f"sel_q{k}")) for k in range(PHASES)]
    names = ("sign_i", "sign_q", "ibias", "lo_ip", "lo_in", "lo_qp", "lo_qn", "vdd", "vss")
    port = {name: cell.add(h.Inout(name=name)) for name in names}
    vdd, vss, ibias = port["vdd"], port["vss"], port["ibias"]

    # STAGE 1: the dummy bank's drains sit on vdd and its tails follow NOR(sel_i, sel_q)
    summing = {bank: (cell.add(h.Signal(name=f"s{bank}_p")), cell.add(h.Signal(name=f"s{bank}_n"))) for bank in ("i", "q")}
    dummy = [cell.add(h.Signal(name=f"sel_d{k}")) for k in range(PHASES)]
    selects = {"i": sel_i, "q": sel_q, "d": dummy}
    for k in range(PHASES):
        cell.add(nor(a=sel_i[k], b=sel_q[k], y=dummy[k], vdd=vdd, vss=vss), name=f"nor{k}")
        for bank in BANKS:
            outp, outn = summing[bank] if bank in summing else (vdd, vdd)
            cell.add(first(inp=p[k], inn=n[k], outp=outp, outn=outn, sel=selects[bank][k], ibias=ibias, vdd=vdd, vss=vss),
                     name=f"pair_{bank}{k}")

    # STAGE 1 LOADS
    for bank in ("i", "q"):
        for side, node in zip("pn", summing[bank]):
            cell.add(devices.resistor(selector["stage1"]["load"])(p=vdd, n=node, b=vss), name=f"load1_{bank}{side}")

    # STAGE 2: pair a keeps the sign, pair b crosses its drains, and sign high selects b
    for bank, (outp, outn) in (("i", ("lo_ip", "lo_in")), ("q", ("lo_qp", "lo_qn"))):
        sign = port[f"sign_{bank}"]
        keep = cell.add(h.Signal(name=f"keep_{bank}"))
        cell.add(inverter(a=sign, y=keep, vdd=vdd, vss=vss), name=f"inv_{bank}")
        inp, inn = summing[bank]
        cell.add(second(inp=inp, inn=inn, outp=port[outp], outn=port[outn], sel=keep, ibias=ibias, vdd=vdd, vss=vss), name=f"sign_{bank}a")
        cell.add(second(inp=inp, inn=inn, outp=port[outn], outn=port[outp], sel=sign, ibias=ibias, vdd=vdd, vss=vss), name=f"sign_{bank}b")
        for side in (outp, outn):
            cell.add(devices.resistor(selector["stage2"]["load"])(p=vdd, n=port[side], b=vss), name=f"load2_{side[3:]}")

    # MIRROR INPUT on ibias, fed by lo_bias
    cell.add(devices.nfet(selector["mirror"])(d=ibias, g=ibias, s=vss, b=vss), name="mirror")
    return cell


if __name__ == "__main__":
    devices.write(phase_sel(devices.load_sizes(sys.argv[1])), sys.argv[2])

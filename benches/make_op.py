"""Writes benches/op.sp: the op deck with one sat_ column for each device that must be saturated."""

from pathlib import Path

# The start-up devices of the bias (xmpull, xmsense, xmstart) are left out: once the bias runs
# they sit in triode or off by design.
DEVICES = {
    "xcore.xstage1": ["xm1a:n", "xm1b:n", "xm2:n", "xm3a:p", "xm3b:p", "xm4a:p", "xm4b:p",
                      "xm5a:n", "xm5b:n", "xm6a:n", "xm6b:n", "xmsa:n", "xmsg:n"],
    "xcore.xstage2": ["xm9:p", "xmd:n", "xm10:n"],
    "xcore.xstage3": ["xm11:n", "xm12:p", "xm13:p", "xm14:n"],
    "xbias": ["xmref:n", "xmwide:n", "xmmirror:p", "xmpdiode:p", "xmpcrep:p", "xmpcsink:n",
              "xmncsource:p", "xmncrep:n"],
}
PREFIX = {"xcore.xstage1": "s1", "xcore.xstage2": "s2", "xcore.xstage3": "s3", "xbias": "b"}
NODES = "v(load) v(ref) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.xstage1.fold) v(xdut.xcore.cbuf)"

HEAD = """\
Kutvane operating point from power-up: v1, the fold node and the saturation margin of every saturated device
* Written by benches/make_op.py; edit the generator, not this file.
* Operating point from a transient, because a failed .op silently becomes a transient one.
* vsat is the PSP model's Vds - Vdsat in the device's own polarity (positive when saturated).
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc {vref}
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
Cload load 0 500p

.option method=gear reltol=1e-5
.control
"""


def vectors():
    for block, devices in DEVICES.items():
        for entry in devices:
            name, kind = entry.split(":")
            model = "nsg13_lv_nmos" if kind == "n" else "nsg13_lv_pmos"
            yield f"sat_{PREFIX[block]}_{name[1:]}", f"@n.xdut.{block}.{name}.{model}[vsat]"


def deck():
    pairs = list(vectors())
    lines = [HEAD.rstrip("\n")]
    lines.append("save " + NODES + " " + " ".join(vector for _, vector in pairs))
    lines.append("tran 20n 120u 100u")
    lines += [f"let {column} = {vector}" for column, vector in pairs]
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("wrdata op.dat " + NODES + " " + " ".join(column for column, _ in pairs))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("op.sp").write_text(deck())

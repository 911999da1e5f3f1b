"""gm/ID and delay tables from the kit's models, written into build/tables."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thocs import spice  # noqa: E402

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.3, 0.5, 1.0)
WIDTH = 5.0


def sweep_deck(device, length, corner):
    pmos = device.startswith("p")
    sign = -1 if pmos else 1
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    inst = f"xm d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} ad={ad} as={ad} pd={pd} ps={pd}"
    model = f"@m.xm.msky130_fd_pr__{device}"
    return f"""gm/id sweep {device} l={length}
.include header.spice
{inst}
vd d 0 {sign * corner['vdd'] / 2}
vg g 0 0
vb b 0 0
.control
set num_threads=1
save {model}[id] {model}[gm] {model}[cgg] {model}[gds]
dc vg 0 {sign * corner['vdd']} {sign * 0.01}
wrdata sweep.txt {model}[id] {model}[gm] {model}[cgg] {model}[gds]
.endc
.end
"""


def inverter_deck(corner):
    vdd = corner["vdd"]
    stages = []
    for index in range(5):
        a, y = f"n{index}", f"n{index + 1}"
        stages.append(
            f"xp{index} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={{wp*4**{index}}} l=0.15"
            f" ad={{wp*4**{index}*0.29}} as={{wp*4**{index}*0.29}} pd={{2*(wp*4**{index}+0.29)}} ps={{2*(wp*4**{index}+0.29)}}\n"
            f"xn{index} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={{wn*4**{index}}} l=0.15"
            f" ad={{wn*4**{index}*0.29}} as={{wn*4**{index}*0.29}} pd={{2*(wn*4**{index}+0.29)}} ps={{2*(wn*4**{index}+0.29)}}"
        )
    body = "\n".join(stages)
    return f"""fo4 delay
.include header.spice
.param wn=0.65 wp=1.3
vdd vdd 0 {vdd}
vin n0 0 pulse(0 {vdd} 100p 40p 40p 1n 2n)
{body}
.control
set num_threads=1
foreach ratio 1.5 2 2.5 3
  alterparam wp = {{0.65*$ratio}}
  reset
  tran 1p 2.2n
  meas tran tf trig v(n2) val={vdd / 2} rise=1 targ v(n3) val={vdd / 2} fall=1
  meas tran tr trig v(n2) val={vdd / 2} fall=1 targ v(n3) val={vdd / 2} rise=1
  meas tran slf trig v(n3) val={vdd * 0.8} fall=1 targ v(n3) val={vdd * 0.2} fall=1
  meas tran slr trig v(n3) val={vdd * 0.2} rise=1 targ v(n3) val={vdd * 0.8} rise=1
  echo "fo4 ratio=$ratio fall_s=$&tf rise_s=$&tr fall_slew_s=$&slf rise_slew_s=$&slr"
end
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    corner = dict(spice.corners()[args.corner])
    corner.setdefault("res", "nom")
    corner.setdefault("cap", "nom")
    out = Path(args.out) / args.corner
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(spice.header_text(corner))

    for device in DEVICES:
        rows = []
        for length in LENGTHS:
            if "lvt" in device and length < 0.35:
                continue
            spice.run(sweep_deck(device, length, corner), out, f"{device}_{length}")
            data = np.loadtxt(out / "sweep.txt")
            vgs, current, gm, cgg, gds = (np.abs(data[:, k]) for k in (0, 1, 3, 5, 7))
            for v, i, g, c, o in zip(vgs, current, gm, cgg, gds):
                if i < 1e-9 or g <= 0:
                    continue
                rows.append((length, v, g / i, i / WIDTH * 1e6, g / (2 * np.pi * c) / 1e9, g / o))
        table = np.array(rows)
        np.savetxt(out / f"{device}.gmid.txt", table, fmt="%.4g",
                   header="l_um vgs_v gm_over_id_per_v id_per_w_ua_per_um ft_ghz gm_over_gds")
        print(f"{device}: {len(table)} points in {out / (device + '.gmid.txt')}")

    spice.run(inverter_deck(corner), out, "fo4")
    lines = [line for line in (out / "fo4.log").read_text().splitlines() if line.startswith("fo4 ")]
    (out / "fo4.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

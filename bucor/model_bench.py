import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from bucor import measure, model
from bucor.measure import MeasurementError
from bucor.waveforms import read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CONFIG = ROOT / "signoff" / "bucor.toml"
STAGE2_LEVELS = ("0.111111", "0.5", "0.888889")  # as in benches/model/stage2.sp
SERVO_SIEMENS = 1e-6
SERVO_HZ = 1e3
PASSIVES_HZ = 1e5
SPECTRUM_HZ = 10e3
FAILED = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix",
                    re.IGNORECASE | re.MULTILINE)


# NGSPICE

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{missing[0]} is not set (the bench runs under signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def write_spiceinit(folder):
    # signoff's header carries the options but not [spice] init, so every deck here gets the
    # project's transient op from its own start-up file.
    with CONFIG.open("rb") as handle:
        init = tomllib.load(handle).get("spice", {}).get("init")
    if not init:
        raise MeasurementError(f"{CONFIG.name} has no [spice] init")
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", *init]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, header, netlist, name, text):
    """Runs one deck in the run folder with the corner's header and netlist in front of its body."""
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.include ((?:cells|benches)/\S+)", lambda match: f".include {ROOT / match[1]}", body, flags=re.M)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    found = FAILED.search(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice failed on {deck.name} ({reason}), see {log}")


# PASSIVES

def passives_deck(netlist_text):
    """A deck that drives each group of capacitors read from the netlist on its own."""
    groups = {
        "cc": [c for c in model.capacitors(netlist_text, "bucor_fc") if "out" in (c[1].lower(), c[2].lower())],
        "cin": [c for c in model.capacitors(netlist_text, "bucor_lshift")
                if {c[1].lower(), c[2].lower()} == {"fgp", "inp"}],
        "cfb": [c for c in model.capacitors(netlist_text, "bucor_lshift")
                if {c[1].lower(), c[2].lower()} == {"fgp", "vfb"}],
    }
    for group, found in groups.items():
        if not found:
            raise MeasurementError(f"the netlist has no capacitor of group {group}")
    strips = [line.split() for line in re.search(r"^\.subckt\s+bucor_lshift\s.*?^\.ends", netlist_text,
                                                     re.M | re.S | re.I)[0].splitlines()
              if "res_xhigh_po" in line.lower() and line.lower().startswith("x")]
    if not strips:
        raise MeasurementError("bucor_lshift in the netlist has no res_xhigh_po strip")

    lines = ["* BUCOR model, capacitors and a divider strip read from the netlist"]
    for group, found in groups.items():
        lines.append(f"v{group} {group} 0 dc 0 ac 1")
        for name, _, _, width, length in found:
            lines.append(f"x{group}_{name} {group} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
    lines.append("vrstrip rstrip 0 dc 0 ac 1")
    lines.append(" ".join(["xstrip", "rstrip", "0", "0", *strips[0][4:]]))
    lines += [".control", f"ac lin 1 {PASSIVES_HZ:g} {PASSIVES_HZ:g}"]
    lines += [f"let c{group} = -imag(i(v{group}))/{2 * math.pi * PASSIVES_HZ:.10g}" for group in groups]
    lines += ["let rs = -1/real(i(vrstrip))",
              'echo "cc cin cfb rstrip" > model_passives.txt',
              'echo "$&ccc $&ccin $&ccfb $&rs" >> model_passives.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_passives(path):
    table = read_table(path)
    if len(table) != 1:
        raise MeasurementError(f"{Path(path).name} has {len(table)} rows, one was expected")
    found = {}
    for name in ("cc", "cin", "cfb", "rstrip"):
        value = float(table.real(name)[0])
        if not value > 0:
            raise MeasurementError(f"{Path(path).name}: {name} is not positive")
        found[name] = value
    return found


# MODEL FROM THE BLOCKS

def parameters(folder, vdd, temp, point):
    passives = read_passives(folder / "model_passives.txt")
    levels, gm, sense = model.read_gm(folder / "model_gm.txt", vdd)
    cc = passives["cc"]

    stage2 = [model.read_stage2(folder / f"model_stage2_{level}.txt", SERVO_SIEMENS, SERVO_HZ)
              for level in STAGE2_LEVELS]
    transimpedance = np.array([model.dc_transimpedance(f, z, cc) for f, z in stage2])
    gm_mid = float(np.interp(vdd / 2, levels, gm))
    frequency, middle = stage2[1]
    rt_mid = transimpedance[1]
    f2 = model.equivalent_pole(frequency, middle, rt_mid, cc, gm_mid / (2 * math.pi * cc))

    return model.Parameters(
        vdd=vdd, levels=levels, gm=gm, imbalance=sense * point["idc"], tail=point["idp"] + point["idn"], cc=cc,
        stage2_levels=np.array([float(level) * vdd for level in STAGE2_LEVELS]),
        transimpedance=transimpedance, f2=f2,
        weighting=passives["cin"] / (passives["cin"] + passives["cfb"]), temp=temp), passives


def simulated_gbw(folder):
    voltage_run = read_table(folder / "model_loop_v.txt", 5)
    current_run = read_table(folder / "model_loop_i.txt", 5)
    frequency = voltage_run.real("frequency")
    other = current_run.real("frequency")
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
        raise MeasurementError("model_loop_v.txt and model_loop_i.txt have different frequencies")
    gain = measure.tian_loop_gain(voltage_run.complex("v(x)"), voltage_run.complex("i(vt)"),
                                  current_run.complex("v(x)"), current_run.complex("i(vt)"))
    return measure.loop_figures(frequency, gain)[0]


def write_spectrum(path, frequency, level):
    chosen = (frequency > 0) & (frequency <= SPECTRUM_HZ)
    rows = [f"{f:.6g},{max(db, -400):.3f}" for f, db in zip(frequency[chosen], level[chosen])]
    path.write_text("frequency_hz,level_db\n" + "\n".join(rows) + "\n")


def figures():
    folder, header, netlist, vdd, temp = environment()
    write_spiceinit(folder)
    netlist_text = netlist.read_text()

    # BLOCK RUNS
    run(folder, header, netlist, "passives", passives_deck(netlist_text))
    run(folder, header, netlist, "gm", (DECKS / "gm.sp").read_text())
    point = model.read_operating_point(folder / "model_op.txt")
    (folder / "model_hold.spice").write_text(
        f".param vfbhold={point['vfb']:.9g} vdphold={point['vdp']:.9g} vdnhold={point['vdn']:.9g}\n"
        f".param idphold={point['idp']:.9g} idnhold={point['idn']:.9g}\n"
        f".param gservo={SERVO_SIEMENS:g} fservo={SERVO_HZ:g}\n")
    run(folder, header, netlist, "stage2", (DECKS / "stage2.sp").read_text())
    run(folder, header, netlist, "loop", (DECKS / "loop.sp").read_text())

    # MODEL
    values, passives = parameters(folder, vdd, temp, point)
    response = model.read_gm_response(folder / "model_gm_response.txt")
    gbw_model = model.gbw(values.gm_mid, values.rt_mid, values.cc, values.f2, response)
    gbw_sim = simulated_gbw(folder)
    frequency, level = model.thd_spectrum(values)
    write_spectrum(folder / "model_thd_spectrum.csv", frequency, level)
    noise = model.input_noise(1e5, values, 2 * passives["rstrip"], passives["cin"])
    drops = model.divider_weighting(values.weighting)

    return [
        ("gbw_model_mhz", gbw_model / 1e6),
        ("gbw_sim_mhz", gbw_sim / 1e6),
        ("gbw_err_pct", 100 * abs(gbw_model / gbw_sim - 1)),
        ("thd_db", model.buffer_thd(values)),
        ("gm_us", values.gm_mid * 1e6),
        ("cc_pf", values.cc * 1e12),
        ("dc_gain_db", 20 * math.log10(values.gm_mid * values.rt_mid)),
        ("f2_mhz", values.f2 / 1e6),
        ("slew_v_us", model.slew_rate(values.tail, values.cc) / 1e6),
        ("noise_nv", float(noise) * 1e9),
        ("hd2_drop_db", drops[0]),
        ("hd3_drop_db", drops[1]),
    ]


def main():
    return measure.report("model", figures, (OSError, subprocess.SubprocessError, ValueError))


if __name__ == "__main__":
    sys.exit(main())

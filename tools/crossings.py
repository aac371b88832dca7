"""Run the blocks' shortest benches at the crossings beyond the locked corners: python3 tools/crossings.py [BENCH ...].

Each run joins the corner's model sections, the drawn core's extracted leaf (from `signoff extract`),
the bias and TIA schematics and the bench deck in build/crossings/BENCH/CROSSING/, runs ngspice and
the project's measurement code there, and writes the table of figures to build/crossings/table.rst
(the source of doc/crossings.rst)."""

import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")

# name: MOS corner, passives corner, temperature, supply
CROSSINGS = {
    "ss_cold_1v26": ("ss", "wcs", -40, 1.26),
    "ff_hot_1v14": ("ff", "bcs", 105, 1.14),
    "ss_cold_bcs": ("ss", "bcs", -40, 1.14),
    "ss_hot_bcs": ("ss", "bcs", 105, 1.14),
    "ff_cold_wcs": ("ff", "wcs", -40, 1.26),
    "ff_hot_wcs": ("ff", "wcs", 105, 1.26),
}
BENCHES = ("levels", "function", "startup", "stability")
CELLS = ("spice/colpim_bias.spice", "spice/colpim_tia.spice", "build/extracted/colpim_core_open.spice")


def header(mos, passives, temp, vdd):
    models = os.path.join(MODELS, "models")
    lines = [
        ".lib %s/cornerMOSlv.lib mos_%s" % (models, mos),
        ".lib %s/cornerMOShv.lib mos_%s" % (models, mos),
        ".lib %s/cornerRES.lib res_%s" % (models, passives),
        ".lib %s/cornerCAP.lib cap_%s" % (models, passives),
        ".lib %s/cornerHBT.lib hbt_%s" % (models, passives),
        ".lib %s/cornerDIO.lib dio_%s" % (models, mos),
        # the shunt gives the extraction's floating rsil body nodes a DC path, as in signoff/core.toml
        ".option seed=1 method=gear reltol=1e-4 rshunt=1e12",
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(MODELS, "osdi")
    lines = ["set num_threads=1"]
    lines += ["osdi '%s'" % os.path.join(osdi, name) for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def inline(text):
    """The project's own includes written out, since their paths are relative to the project root."""
    def read(match):
        with open(os.path.join(ROOT, match.group(1))) as handle:
            return inline(handle.read())
    return re.sub(r"^\.include ((?:spice|benches)/\S+)$", read, text, flags=re.M)


def deck(bench, crossing):
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    body = inline(body)
    cells = "".join(".include %s/%s\n" % (ROOT, cell) for cell in CELLS if ".include %s\n" % cell not in text)
    return "%s at %s\n%s%s%s" % (title, crossing, header(*CROSSINGS[crossing]), cells, body)


def run(bench, crossing):
    folder = os.path.join(ROOT, "build", "crossings", bench, crossing)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(bench, crossing))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "run.log"), "w") as log:
        simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    measured = subprocess.run([sys.executable, "-m", "colpim_meas", bench, folder], cwd=ROOT,
                              capture_output=True, text=True)
    figures = {}
    for line in measured.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    failed = simulated.returncode != 0 or measured.returncode != 0
    return bench, crossing, figures, failed


def limits():
    rows = {}
    for name in ("colpim.limits.toml", "colpim.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    return rows


def judge(values, low, high):
    worst = []
    if low is not None:
        worst.append(min(values) >= low)
    if high is not None:
        worst.append(max(values) <= high)
    return "met" if all(worst) else "miss"


def main(argv):
    for cell in CELLS:
        if not os.path.isfile(os.path.join(ROOT, cell)):
            print("crossings: %s is missing" % cell, file=sys.stderr)
            return 1
    benches = argv[1:] or BENCHES
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    workers = int(os.environ.get("CROSSING_JOBS", "4"))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    rows = limits()
    lines = []
    status = 0
    for bench, crossing, figures, failed in results:
        if failed:
            status = 1
            lines.append((crossing, bench, "(run failed)", "", "", "fail"))
            continue
        for name, values in figures.items():
            row, low, high = rows.get("%s.%s" % (bench, name), (None, None, None))
            shown = "%.4g" % min(values) if len(values) == 1 else "%.4g to %.4g" % (min(values), max(values))
            bounds = "%s to %s" % ("" if low is None else low, "" if high is None else high)
            verdict = judge(values, low, high) if row else ""
            if verdict == "miss":
                status = 1
            lines.append((crossing, bench, name, shown, bounds if row else "", verdict))

    widths = [max(len(str(line[column])) for line in lines + [("Crossing", "Bench", "Figure", "Value", "Row limits", "Verdict")]) for column in range(6)]
    rule = " ".join("=" * width for width in widths)
    table = [rule, " ".join(title.ljust(width) for title, width in zip(("Crossing", "Bench", "Figure", "Value", "Row limits", "Verdict"), widths)), rule]
    table += [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    table.append(rule)
    text = "\n".join(table) + "\n"
    with open(os.path.join(ROOT, "build", "crossings", "table.rst"), "w") as handle:
        handle.write(text)
    print(text)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Device mismatch sigmas from the pair benches in benches/pairs, run by ngspice over fixed seeds."""

import concurrent.futures
import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

from budget.values import BudgetInputError, log_figures

ROOT = Path(__file__).resolve().parent.parent
PAIRS = ROOT / "benches" / "pairs"
DECKS = ("npn_pair.sp", "rppd_pair.sp", "mos_pair.sp")
TEMP_C = 27.0

ECHO_LINE = re.compile(r"^echo\s+(\w+)\s*=", re.MULTILINE)


def header_text(pdk, seed, temp=TEMP_C):
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    return (
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerRES.lib res_typ_mismatch\n"
        f".lib {models}/cornerCAP.lib cap_typ_mismatch\n"
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch\n"
        f".lib {models}/cornerDIO.lib dio_tt\n"
        f".include {models}/sg13g2_bondpad.lib\n"
        f".option seed={seed}\n"
        f".temp {temp:g}\n"
    )


def spiceinit_text(pdk):
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def deck_text(deck, overrides=None):
    """The deck with some of its .param values replaced; every override must find its parameter."""
    text = (PAIRS / deck).read_text()
    for name, value in (overrides or {}).items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
        if count != 1:
            raise BudgetInputError(f"{deck}: parameter {name} found {count} times")
    return text


def operating_currents(point):
    """The MOS pairs' currents from the macro's operating point."""
    return {"mos_pair.sp": {"i_source": f"{point['ib_a']:.4g}", "i_fold": f"{point['imc_a']:.4g}",
                            "i_driver": f"{point['imn_a']:.4g}"}}


def run_deck(deck, seed, folder, pdk, overrides=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit_text(pdk))
    (folder / "header.spice").write_text(header_text(pdk, seed))
    text = deck_text(deck, overrides)
    (folder / deck).write_text(text)
    names = ECHO_LINE.findall(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BudgetInputError(f"{deck} seed {seed}: ngspice exit {done.returncode}, log {folder / 'run.log'}")
    return log_figures(done.stdout, names, f"{deck} seed {seed}")


def run_pairs(out, seeds, overrides=None, decks=DECKS, jobs=2):
    """Each figure of each deck over the seeds: {name: [value a seed]}."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    overrides = overrides or {}
    results = {}
    failures = []
    jobs_list = [(deck, seed) for deck in decks for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, deck, seed, Path(out) / Path(deck).stem / f"seed{seed}", pdk,
                               overrides.get(deck)): (deck, seed) for deck, seed in jobs_list}
        for future in concurrent.futures.as_completed(futures):
            try:
                found = future.result()
            except BudgetInputError as error:
                failures.append(str(error))
                continue
            for name, value in found.items():
                results.setdefault(name, []).append(value)
    if failures:
        raise BudgetInputError("pair benches failed:\n" + "\n".join(sorted(failures)))
    return results


def pair_sigmas(results):
    """Sigma over seeds of each pair difference; unit resistances (_ohm) are averaged."""
    sigmas = {}
    for name in sorted(results):
        values = results[name]
        if len(values) < 2:
            raise BudgetInputError(f"{name}: {len(values)} seeds, a sigma needs two or more")
        if name.endswith("_ohm"):
            sigmas[name] = statistics.fmean(values)
        else:
            sigmas[name] = statistics.stdev(values)
    return sigmas


def unit_vbe_sigma(sigmas, counts=(1, 8, 32)):
    """Per-unit V_BE sigma of one npn13G2 instance, pooled over the equal-group pairs."""
    units = [sigmas[f"npn_{count}_dvbe"] / math.sqrt(2) * math.sqrt(count) for count in counts]
    return math.sqrt(statistics.fmean(value ** 2 for value in units))

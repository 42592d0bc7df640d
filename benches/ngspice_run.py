import os
import re
import subprocess

HAZARDS = ("timestep too small", "simulation(s) aborted", "no simulations run", "failed!", "no such vector")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run through signoff)")
    return value


def run_deck(folder, name, text, hazards=HAZARDS, singular_check=True):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck.name} with code {run.returncode}, see {name}.log")
    for hazard in hazards:
        if hazard in log.lower():
            raise BenchError(f"{deck.name}: '{hazard}' in {name}.log")

    # The npn dummies of the extracted array, every terminal on VSS, can give a singular matrix at an operating
    # point, which gmin stepping then solves. Only a singular matrix that no stepping solved is fatal.
    if singular_check:
        for found in re.finditer(r"singular matrix", log, re.IGNORECASE):
            if "stepping completed" not in log[found.end():found.end() + 400]:
                raise BenchError(f"{deck.name}: unresolved 'singular matrix' in {name}.log")
    return log

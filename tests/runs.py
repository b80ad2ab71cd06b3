"""Hand-made bench runs"""

import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "crosscheck"


def run_folder(case, destination):
    """A copy of a hand-made run, its logs named as signoff names them"""
    destination.mkdir(parents=True, exist_ok=True)
    for source in (CASES / case).glob("*.txt"):
        shutil.copy(source, destination / f"{source.stem}.log")
    return destination

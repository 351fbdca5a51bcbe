import concurrent.futures
import functools
import math
import os
import re
import subprocess
from collections.abc import Callable
from pathlib import Path

ERROR = re.compile(
    r"error|checkvalid|could not find a valid modelname|no internal deck|singular matrix|timestep too small|doAnalyses",
    re.I,
)
SPICE_INIT = [
    "set ngbehavior=hsa",  # the kit's compatibility mode, as sign-off runs it
    "set ng_nomodcheck",
    "set norefvalue",
    "set num_threads=1",
]
SHOWN_ERRORS = 3


class RunError(RuntimeError):
    pass


# LABELS

@functools.lru_cache(maxsize=65536)
def canonical(value):
    # Numbers compare at six significant digits, because ngspice echoes its vectors at that precision
    try:
        number = float(value)
    except (TypeError, ValueError):
        return str(value)
    if not math.isfinite(number):
        return str(value)
    return 0.0 if abs(number) < 1e-12 else float(f"{number:.6g}")


def point_key(labels: dict) -> tuple:
    return tuple(sorted((key, canonical(value)) for key, value in labels.items()))


def describe(key: tuple) -> str:
    return " ".join(f"{name}={value}" for name, value in key)


# LOG

def first_errors(log_text: str) -> list[str]:
    return [line.strip() for line in log_text.splitlines() if ERROR.search(line)][:SHOWN_ERRORS]


def parse_rows(stdout: str, expected: list[dict], log: Path) -> list[dict]:
    label_keys = {key for labels in expected for key in labels}
    keys = [point_key(labels) for labels in expected]
    wanted = set(keys)
    if len(wanted) != len(keys):
        raise RunError(f"{log}: the expected points name some point twice")
    seen, rows = set(), []
    for line in stdout.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()[1:]
        if not all("=" in field for field in fields):
            raise RunError(f"{log}: row without key=value fields: {line.strip()}")
        pairs = [field.split("=", 1) for field in fields]
        names = [name for name, _ in pairs]
        if len(set(names)) != len(names):
            raise RunError(f"{log}: row names a key twice: {line.strip()}")
        row = {}
        for name, text in pairs:
            if name in label_keys:
                row[name] = canonical(text)
                continue
            try:
                row[name] = float(text)
            except ValueError:
                row[name] = math.nan
            if not math.isfinite(row[name]):
                raise RunError(f"{log}: {name}={text} is not a finite number in: {line.strip()}")
        key = point_key({name: row[name] for name in row if name in label_keys})
        if key not in wanted:
            raise RunError(f"{log}: unknown point {describe(key) or '(no labels)'} in: {line.strip()}")
        if key in seen:
            raise RunError(f"{log}: point printed twice: {line.strip()}")
        seen.add(key)
        rows.append(row)
    missing = [key for key in keys if key not in seen]
    if missing:
        raise RunError(f"{log}: {len(missing)} of {len(expected)} points missing, the first {describe(missing[0])}")
    return rows


# RUNS

def run_deck(deck: str, folder: Path, expected: list[dict]) -> list[dict]:
    stdout, _ = run_ngspice(deck, folder)
    return parse_rows(stdout, expected, Path(folder) / "run.log")


def run_ngspice(deck: str, folder: Path, init: list[str] = SPICE_INIT) -> tuple[str, str]:
    """Standard output and whole log of one batch run in its own folder; an error line or a non-zero exit fails it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment,
        )
    except FileNotFoundError:
        raise RunError(f"ngspice is not on PATH, so {folder / 'deck.sp'} cannot run") from None
    log = folder / "run.log"
    log_text = result.stdout + result.stderr
    log.write_text(log_text)
    errors = first_errors(log_text)
    if errors:
        raise RunError(f"{log}: ngspice reported {' | '.join(errors)}")
    if result.returncode != 0:
        last = next((line.strip() for line in reversed(log_text.splitlines()) if line.strip()), "(empty log)")
        raise RunError(f"{log}: ngspice exited with {result.returncode}, last line: {last}")
    return result.stdout, log_text


def run_many(jobs: dict[str, tuple[str, Path, list[dict]]], workers: int,
             finish: Callable[[str, list[dict]], object] | None = None) -> dict:
    # finish(name, rows), when given, reduces each job's rows in its own thread, and its result is returned instead
    if workers < 1:
        raise RunError(f"workers is {workers}, give at least 1")

    def job(name, deck, folder, expected):
        rows = run_deck(deck, folder, expected)
        return rows if finish is None else finish(name, rows)

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    futures = {pool.submit(job, name, *arguments): name for name, arguments in jobs.items()}
    try:
        for future in concurrent.futures.as_completed(futures):
            problem = future.exception()
            if problem is not None:
                raise RunError(f"{futures[future]}: {problem}") from problem
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {name: future.result() for future, name in futures.items()}


# PLAUSIBILITY

def plausible(rows: list[dict], key: str, low: float, high: float, where: str = "rows") -> list[dict]:
    # ngspice can settle on a wrong operating point (milliamps, nodes below ground) and print no error
    for row in rows:
        if key not in row:
            raise RunError(f"{where}: a row has no {key}: {row}")
        if not low <= row[key] <= high:
            point = " ".join(f"{name}={value:.6g}" if isinstance(value, float) else f"{name}={value}" for name, value in row.items())
            raise RunError(f"{where}: {key} = {row[key]:.6g} outside {low:g} to {high:g} in the row {point}")
    return rows

"""Cases of the logic bench"""

from pathlib import Path

from model import params

ROOT = Path(__file__).resolve().parents[2]
GENERATED = ROOT / "model" / "params" / "tt.json"
FALLBACK = ROOT / "tests" / "cases" / "logic_params.json"

CASES = [
    "refused_writes",
    "coldstart_600",
    "coldstart_800",
    "coldstart_900",
    "band_fail",
    "restart_locked",
    "staged_divide",
    "reference_lost",
    "reference_lost_spread",
    "spread_on_off",
    "spread_16p04",
    "spread_17p000",
    "pinned_fast",
    "trim_low_tap_short",
    "trim_high_tap_short",
    "band_boundaries",
    "drift_slower",
    "drift_faster",
    "track_limit",
    "restart_after_track_limit",
    "two_starts",
    "settle_every_start",
]

NO_FINE_SCALE = (
    "the parameter file holds the oscillator at fine = 64 alone, because the oscillator "
    "with its fine DAC has not been measured, so drift tracking moves nothing"
)


def parameter_file():
    """The model bench's generated file once it exists, else the bench's own."""
    path = GENERATED if GENERATED.exists() else FALLBACK
    params.load(path)
    return path


def has_fine_scale(table):
    scale = table["vco"]["fine_scale"]
    return len(set(scale)) > 1


def listed_misses(path):
    """Cases that fail with this parameter file, each with its reason."""
    misses = {}
    if not has_fine_scale(params.load(path)):
        misses.update({"drift_slower": NO_FINE_SCALE, "drift_faster": NO_FINE_SCALE})
    return misses

"""Cases of the logic bench"""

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
]

# Cases that fail on the present logic, with the reason
LISTED_MISSES = {}

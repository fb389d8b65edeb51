# Model bench: processor time

The model bench spent part of its processor time on simulations whose results no row reads. Two of them were cut, and every reading that a figure takes was kept.

## Pump and filter deck

The 51 pump and leakage operating points and the three tap readings ran in the deck that carries the oscillator on vtune for the filter's AC run, so every operating point solved the stopped ring again with gmin stepping. None of these readings is taken at vtune, and the oscillator's vtune input is a gate, so the operating points now run without the oscillator (model_static, its ib_vco output on a diode load). Only the AC run keeps the oscillator (model_filter), because C3 is fitted with the oscillator's input in it.

The AC run holds the pump at its top code with the held node at 1.20 V, the state in which the pump readings left it when they shared the deck. The pump's load reaches the oscillator through the bias, and at ss a run with the pump at code 0 and 0.85 V read C3 7.5e-6 of its value lower, which moved the sixth digit of bw_min_mhz and pm_min_deg. With the state held, the AC data are the same, bit for bit, at tt and ss.

## Fine-code readings

Each of the five fine codes was read with its stop time bounded by 0.3 GHz, 53.8 ns of ring, while its last measured edge (the 14th) comes near 28 ns. The first code's stop is now bounded by band 8's reading at 0.50 V, which lies below every fine code at 0.85 V, and each later code's by the code before it, as the band readings already do. The time step keeps its 2.5 GHz bound, so each reading is the same to every printed digit. At tt the five runs cover 153 ns instead of 269 ns. A reading whose edge falls past its stop is read again from 0.3 GHz, as before.

## Reference spur ripple, kept at every corner

The six-cycle ripple run (model_ripple) gives only ref_spur_dbc, and the row ref_spur holds ss alone. Running it at ss alone saves about 19 s at tt and at ff, but then `make model CORNER=tt` (`signoff sim signoff/cuylo.toml model --corner tt`) reports ref_spur as not measured and exits 1 on a healthy run, because `--corner` puts every row of the bench at that corner. The ripple therefore still runs at every corner. Note that the same command at ss and ff already exits 1 for the row startup_release_nodes, which holds tt alone.

## Check

`signoff sim signoff/cuylo.toml model --corner tt` was run before and after the change (24 December 2026, extracted oscillator, schematic blocks). Every printed figure is the same to its last digit. These runs were made with the ripple at ss alone, and ref_spur_dbc read -99.843 dBc at tt before. In params.json only leakage_a moved, by one unit in its sixth digit (5.77199 to 5.77200 pA), because the leakage operating points are now solved in a smaller circuit and the current sits at the solver's tolerance. Every tuning point, pump current and tap reads the same as printed, and the filter's AC data are the same bit for bit. At ss, `signoff sim signoff/cuylo.toml model --corner ss` and the earlier bench run on the same corner files gave the same figures, ref_spur_dbc included (-100.279 dBc), and the same params.json, byte for byte.

Each changed deck was also timed alone on a quiet machine, from the tt run's decks:

| deck | before | after |
|---|---|---|
| pump, leakage, taps and filter | 37.7 s | 13.1 s without the oscillator, 2.0 s for the AC run |
| five fine codes (band 8 deck with them, less the deck without) | 60.9 s | 36.6 s |

That saves about 45 s of processor time a corner, some 135 s for the three corners on a quiet machine and more under the sign-off's load.

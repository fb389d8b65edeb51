# Linearity at ss, -40 C, 1.89 V: second attempt, a native converter

## Change

The tuning converter was replaced by a native nfet_03v3_nvt of 16 um at L = 0.9 um, whose gate-source voltage of about 0.2 V keeps it far from its threshold at the bottom of the control window.

## Run

A scratch transient sweep of band 5 of the schematic oscillator at tt over the control window, read with the oscillator bench's linearity rule. The deck was not kept, and its figure is the one recorded in the note on the converter's linearity (committed on 22 December 2026). The cold, high-supply point was not swept, because the typical corner already failed.

## Figure

| point | band | linearity |
|---|---|---|
| tt, 27 C, 1.8 V | 5 | 7.0 %, the top of the curve compressed |

The typical corner alone misses the 6 % limit. With its low gate-source voltage the native device follows vtune so closely that only about 0.15 V of drain-source voltage is left to it at vtune 1.2 V and 1.71 V, so the top of the window compresses instead of the bottom. It was not kept.

# High-mode noise at the slow corner

## Failure

The noise bench gives 12.07 uVrms input-referred (300 Hz to 10 kHz, high mode) at slow, against the specification's 12 uVrms. It gives 11.83 uVrms at tt and 11.84 uVrms at fast. Low mode gives 16.3 to 16.6 uVrms against the 18 uVrms stretch row.

## Cause

The split of the high-mode noise at tt, from the per-device contributions of one .noise run at code 7, is in the table below. The CMC-driven sinks (XM10 and XM11 of each segment, W=8 L=4 standard-VT nfets) give about 4.7 uVrms each, almost all of it flicker noise. The folded branches were budgeted at 2.5 uVrms in total.

| Source | Input-referred noise |
|---|---|
| Folding sources and sinks (XM4, XM5, XM10, XM11) | 10.2 uVrms |
| Input pair (XM1, XM2) | 5.7 uVrms |
| Cascodes | 1.4 uVrms |
| Pseudo-resistors and their replicas | 0.12 uVrms |
| Everything else | under 0.05 uVrms |
| Total | 11.7 uVrms |

The poly resistors and the pseudo-resistors both make noise in .noise. The string's resistors appear as noise sources, and they add nothing differential.

## Fix

Open. More gate area or a lower gm/Id in the sinks, or source degeneration, would cut their flicker noise.

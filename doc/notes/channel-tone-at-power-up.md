# Channel output with the tone present from power-up

## Record

This run is kept outside CI. It is the channel bench at tt (trim code 7) with the 1 kHz tone of 10 mV peak differential applied from 0 s instead of from 2 ms. AMP_RST is released 135 us after the supply starts, while the tone is present.

| Figure over one period from 2 ms to 3 ms | Value |
|---|---|
| Differential output, average | -75.4 mV |
| Differential output, peak to peak | 200.9 mV |
| Output common mode against VCM, average | +77.2 mV |

## Cause

The reset stores the instantaneous sensor signal on Cf, and the stored charge decays only with the pseudo-resistor time constant of 0.1 to 1 s. That is why start-up is judged in silence and the tone of the channel bench starts at 2 ms. The common-mode error is the one described in the note on the amplifier's output common mode.

## Fix

None in this bench. Power-up with sound present is the open part `startup-sound`.

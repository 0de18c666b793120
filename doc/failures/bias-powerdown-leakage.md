# Power-down leakage of the reference

Seen: with bias_on low, pa_bias and pa_startup drew 0.35 uA at ff_hot, above the 0.3 uA budget.

Cause: in power-down pb is clamped to vdd and nb to vss, so the wide NMOS of the reference (20/1 um) held the full supply with its gate at 0 V. Its subthreshold leakage was 0.3 uA, taken from vdd through the pb clamp.

Fix: the reference NMOS devices were reduced to 2/2 um and 8/2 um, keeping the 4:1 ratio, and the resistor was lengthened from 13 to 25 um to restore the current.

Run: `signoff sim CONFIG startup --corner ff_hot` gives ipd_ua = 0.105.

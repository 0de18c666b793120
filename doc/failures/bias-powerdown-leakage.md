# Power-down leakage of the reference

Seen: with bias_on low, pa_bias and pa_startup drew 0.35 uA at ff_hot, above the 0.3 uA budget.

Cause: in power-down pb is clamped to vdd and nb to vss, so the NMOS of the reference whose drain is pb (then 20/1 um) held the full supply with its gate at 0 V. Its subthreshold leakage was 0.3 uA, taken from vdd through the pb clamp.

Fix: that device (xmn2) is 8/2 um. It keeps this size in the threshold-referenced reference, where it is the source follower onto the resistor, because doubling it raises the power-down current at ff_hot to 0.26 uA.

Run: `signoff sim CONFIG startup --corner ff_hot` gives ipd_ua = 0.167, which includes pa_out.

# The core model agreed only at its own fit point

**Seen.** The model bench set isat at codes 11 and 31 so that the model's describing function crossed 50 ohm at the transistors' XOUT amplitude there. At tt the model froze at code 11 and was compared with that same sweep, 1.23 % by construction. Fitted at codes 16 and 31 instead, it froze at 12 and lay 7.84 % from a transistor run at 12, and the tanh's rms error against the core's measured in-phase current was 11 to 43 % at the fit codes.

**Cause.** XOUT sits only about 0.6 V above VSS, and its DC level falls further as the swing grows. Near the steady amplitude of code 11 and above, XOUT's trough reaches VSS, the NMOS leaves saturation, and the fundamental current falls with amplitude instead of levelling off. A tanh cannot follow that, so matching isat to one steady amplitude hid an error that showed at every other code. A least-squares tanh alone leaves 12.7 and 20.4 % rms at codes 16 and 31 (model bench at tt, `fit_code_N_tanh_error_pct`).

**Fix.** The law gained the NMOS's triode factor, i = isat tanh(gm vin / isat) tanh((head + vout) / knee), with the headroom linear in code and one knee for every code, and the rectified part is taken back over 2 us as the stack's current source does. isat, the headroom and the knee are fitted by least squares to the core's fundamental current against XIN amplitude at codes 4, 16 and 31, none of which is a code that the search freezes at 50 ohm. The rms error is 0.9, 1.5 and 0.9 % at tt. The agreement row now compares the model with a transistor run of its own at the frozen code, never with a fit sweep. The fit sweeps drive the core alone (bias, DAC, core and loads), which takes a quarter of the CPU time of a sweep of the whole IP.

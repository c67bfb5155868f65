Fitted front end placed off the eye centre
==========================================

The model bench at tt fitted the clocked front end at the interpolator code held at the end of
each preset's training run with both jitter tones (code 16 for preset A and 26 for preset B). The
fitted deterministic eye of preset B came out at 119 mV and 0.64 UI, against 205 mV and 0.72 UI
for the AC model at the same codes. Under a tone of 1 UIpp the held code is wherever the tone has
pushed the loop when the run stops, and it lay 0.26 UI (A) and 0.32 UI (B) away from the eye
centre that the run reports. The slicer kick was therefore fitted a third of a UI away from the
sample at which the statistical eye is read, and the printed eye was taken at the wrong phase.

The bench now moves both fitted clock edges by less than half a UI so that the even sample falls
on the run's eye centre, and it picks each slicer's pulse by the UI parity of that centred sample.
The lane bench is not affected, because it fits at the codes of a run without jitter. The figures
above come from one model bench run at tt before the change. The corrected bench was run once at
fast, where the fitted clocks fell on the eye centres of both presets and the fitted eye of preset
B was 203 mV and 0.81 UI. It was not run again at tt.

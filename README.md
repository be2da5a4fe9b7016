# gomquartzpierce

A 32.768 kHz balanced Pierce crystal oscillator hard macro on SKY130 for the real-time clock of a low-power microcontroller. Nothing of the circuit is built yet, so every row of the specification stands open in signoff/pending.

`make check` runs the sign-off. The project needs `signoff`, whose last line is the verdict: only SIGNOFF PASS is signed off.

# Loop filter

## OUT2 swing at RC 0.82 with C2 = 0.25 pF

The first-cut C2 of 0.25 pF let OUT2 reach about 0.5 V from VCM at RC 0.82 of nominal (ff_hot) with a DC input of 0.75 FS, in `python3 -m dewkay.loop` at Vr = 0.54 V. The limit is VCM +/- 0.3 V at 1.08 V.

- Cause: at short RC the double integration gains against the direct term, and the second integrator carries most of that gain.
- Fix: C2 was doubled to 0.5 pF with Rin2 kept at 20 kohm. OUT2 scales down by half, the direct term C = Vr*Rz/Rfb2 is kept, and Rz halves. The worst OUT2 swing is now 235 mV at RC 0.82 (model run of dewkay.loop).

## Pulse response sampled on the wrong instants

The first sampled pulse response was read half a slot late, which made the direct term look larger by k2/2 and pushed the fit of Rz to 0.6 kohm. A test now compares the sampled response of the circuit with ideal op-amps against l[1] = A/8 + B/2 + C and l[n] = A(n - 1) + B.

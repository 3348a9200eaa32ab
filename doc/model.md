# Behavioural model

The model (model/) runs the modulator one drive window at a time, decimates its references with the sinc2 filter and
maps the result to temperature. Every parameter comes from block simulations that the bench using the model runs at
its own corner or mismatch sample, through the sign-off tool's header and netlist (benches/spicerun.py,
model_corner, and model/blocks.py). Nothing is carried from one bench or run to another.

## Cycle model

Window k integrates the bridge's current, demodulated by the reference R(k) that the control chose for it, into the
first integrator:

    v1(k) = v1(k-1) + g (q_R(k) - e_R(k)) + n(k)          (+ f in the first window)
    v2(k) = v2(k-1) + b v1(k)
    BS(k) = [v2(k) + a v1(k) + offset > 0],   R(1) = 60 degrees,   R(k+1) = 60 degrees where BS(k) = 1

q60 and q120 are the bridge's charges per window for each reference, g the integrator's differential output change
per coulomb, e60 and e120 the charges lost at the reference edges, f the first window's extra change after RST's
release, and n(k) the seeded noise estimate. b = 0.5 and a = 1 are the second integrator's capacitor ratio and the
comparator's width ratio. The result is D = sum over k of (N - k + 1) R(k), with R = 1 for the 60 degree reference,
and D / (N (N + 1) / 2) estimates the share of 60 degree windows, 1 - mu.

## Parameters and the runs that give them

| Parameter | Run | Analysis |
|---|---|---|
| Drive waveform | hwp_drive into the bridge from rest, its first whole period at the corner's temperature | transient |
| Bridge transfer | the bridge's admittance from each drive output to the virtual-ground currents at harmonics 1 to 1000, and its output impedance at the odd harmonics to 31, at -40 to 125 C in 15 K steps and at the corner's temperature | AC, one session with the temperature set before each run |
| Steady charges q60, q120 | the drive's period through the bridge's transfer, loaded by the integrator's input impedance, demodulated by each reference | numpy |
| Input impedance and g | the first integrator (hwp_bias, hwp_opamp, hwp_chopper, hwp_cint) with its chopper held, at every other temperature, interpolated between | AC |
| Edge charges e60, e120 and f | hwp_drive, hwp_core and int2's load, three RST cycles and ten windows whose references follow the bridge's balance, the first at 60 degrees | transient |
| Start-up | the bridge driven from rest for ten cycles, the charges of the windows after the six drive cycles that precede a conversion from a parked drive | transient |
| Comparator offset | hwp_comparator with its inputs ramped up and down through the trip point | transient |
| Noise n(k) | .noise of hwp_core, the bridge into the first integrator with the chopper held and the drive parked on 60 Ohm, the integrating capacitors' voltage at the odd harmonics to 199 f0, summed with the chopper's weights over a 2 us window | .noise and AC; an estimate, because ngspice has no periodic noise analysis |
| Conversion energy | hwp_top with its control from kit-cell buffers, two whole cycles of a running conversion, at tt | transient |

The bridge's response is found from its admittances, so it is the linear network's; in a scratch comparison at tt,
before the leaves' extraction of the sign-off runs, it read mu 8e-5 (0.14 K) below a transient of the same network
driven by the same period, which holds the resistors' voltage coefficient. The drive is simulated at the corner's
temperature only, so the temperature coefficient of its output resistance (about 60 Ohm, 0.1 % of R_WB) is left out
of the sweep. The virtual grounds sit at 0.55 V in the bridge's runs. Within a run whose references follow the
balance the integrator's leak cannot be told from its steps, so none is fitted; the modulator bench's fit of its
closed-loop run reads 0.53 to 0.59 % a window at tt and ff_hot and -0.36 % at ss_cold (signoff run --release at
ee90c18, on the extracted leaves).

## Temperature map

A fixed third-order map converts D / (N (N + 1) / 2) to temperature. Its variable is ln u, where u - 1/u =
-3 (D / (N (N + 1) / 2) - 1/2) / cos 30 inverts a sine-driven Wien bridge's balance; u stands for 2 pi f R C, so ln u
follows ln R. `make temperature-map` fits the map (model/fit_map.py) to the inaccuracy bench's noise-free precise
conversions at the three corners and writes model/temperature_map.csv, which says how it was made. The corners
differ mostly by an offset and a gain, so the fit gives each corner its own constant and linear term and shares the
second- and third-order terms; the map takes the shared terms and the mean of the others. Untrimmed, it is off by
the corners' spread of the bridge's RC product, hundreds of kelvin. The inaccuracy bench applies a two-point fit at
-25 and 110 C.

Three maps were tried on the nominal runs of `make temperature-map`, each with the largest residual after its
two-point fit over the three corners: a cubic in the result with the fit at -10 and 95 C left 2.01 C at ss_cold,
a cubic in ln u with the same fit 1.41 C, and the cubic in ln u with the fit at -25 and 110 C 0.99 C. Each corner's
own cubic would leave 0.04 C; the corners' curvatures differ, and a map fixed over them cannot follow each. The
stretch row's 0.5 C is therefore not met.

## Tests

tests/test_sensor.py holds the known answers: the map on a known line, ln u of a known bridge, a missing or
incomplete map file, the shared
curvature of two lines, the two-point fit on a line, the largest residual in any order, a resistor's periodic
current, a load equal to the source halving the current, edge charges and the first window from known windows, the
gain of 30 pF, one temperature in both modes within 2e-5, and the offset that weighting the decisions instead of the
references would leave in fast mode.

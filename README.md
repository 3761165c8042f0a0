# nukta-rail

nukta-rail is a trimmed 1.2 V low-dropout voltage source on SKY130 for an always-on
domain. One macro is both the reference and the regulator, so the rail needs no separate
bandgap and LDO to settle and agree. It runs from 1.5 to 1.98 V, drives 0 to 5 mA into
100 pF of on-chip capacitance and is trimmed by two static 5-bit codes. Figures at 10 mA
are given as stretch figures only. A static pin, lcen, selects a line-voltage
compensation mode that cuts the output's supply slope from about 0.3 %/V to under
0.1 %/V for 1 to 1.5 µA more supply current (the run under Results).

The error amplifier compares a CTAT voltage from a current-driven NMOS generator with a tap
of the output divider, and an NMOS mirror draws a PTAT current out of the top of the lower
resistor. There is no high-impedance reference node. The output is

    Vout = (1 + R2/R1) · Vctat / k + R2 · Isink

where k is the tap that dtrim selects and Isink is set by ptrim. The technique follows
H. Aminzadeh, M. R. Nabavi and W. A. Serdijn, "Low-Dropout Voltage Source: An Alternative
Approach for Low-Dropout Voltage Regulators", IEEE TCAS-II, 2014, sections II and III.

When the supply falls below the output plus the dropout, the amplifier rails vg low and
the pass device stays fully on, so the rail stays as high as the supply allows. On a fast
recovery the output stage cannot slew vg as fast as the supply rises. An overshoot
detector in the error amplifier compares copies of the first stage's two load currents
and, once the tap is about 2 % above regulation, a pull-up brings vg back. Its current
is limited to about 8 µA while the supply is steady and opens to tens of µA while the
supply rises, so that a return to light load is not overcorrected. A hold takes the
limit's gate down with a falling supply, so the limit opens again after a dip of any
length.

With lcen high, the branch line_comp sources a current into the top of the lower
resistor that rises with the supply by about 0.17 µA/V ((vdd - Vsg)/R4 through a 10:1
mirror). It lowers the output by R2 times that current and cancels the slope that the
PTAT current and the finite loop gain give. The part is trimmed in the mode it runs in.

## Block diagram

```
        vdd ──┬──────────┬──────────────┬────────────────────────┐
              │          │              │                        │
        ┌─────┴───┐ ┌────┴─────┐  iamp ┌┴────────────┐  vg  ┌─────┴──────┐
        │ startup ├─┤ ptat_gen ├──────►│ error_amp   ├─────►│ pass_dev   │
        └─────────┘ └──┬────┬──┘       │ inn    inp  │  ┌──►│ pfet_01v8  │
                 ictat │    │ idac     └──▲──────▲───┘  │   └─────┬──────┘
                 ┌─────▼──┐ │      vctat  │      │      │ miller  │ vout ──► load
                 │ctat_gen├─┼─────────────┘      │      └─comp────┤
                 └────────┘ │           fb_sense │                ├── cout 100 pF
                       ┌────▼─────┐  isink  ┌────┴──────────┐     │
                       │ ptat_dac ├────────►│ divider       │◄────┘
                       │ ptrim    │fb_force │ R2, R1, taps  │
                       └──────────┘         │ dtrim tree    │
                                            └───────────────┘
```

The reference core (ref_core) is ptat_gen, startup, ctat_gen and error_amp. line_comp (not shown) takes
vdd and lcen and sources its current into fb_force beside the DAC.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.5 to 1.98 V |
| vss | supply | ground |
| vout | output | 1.2 V, 0 to 5 mA, 100 pF on chip |
| dtrim4..dtrim0 | input | absolute code, static CMOS levels, 16 is mid-scale |
| ptrim4..ptrim0 | input | slope code, static CMOS levels, 16 is mid-scale |
| lcen | input | line-voltage compensation on when high, static CMOS level |

## Results

The figures below come from the whole `signoff run signoff/nukta_rail.toml` and `signoff
run signoff/ref_core.toml` that `.ci/run` made on a clean clone of commit 5382e7f on
2026-12-25 (1,250 s for the rows and 168 s for the faults on 8 cores), recorded in
doc/data by `make record`.
`signoff run signoff/nukta_rail.toml` ends SIGNOFF OPEN: every row is met except the two
that stand in `signoff/pending` (the supply-dip peak at slow_cold with 5 mA and the
overshoot threshold at mean less three standard deviations). `signoff run
signoff/ref_core.toml` ends SIGNOFF PASS. Every row runs with the reference core as its
extracted layout (capacitance only), and the pass device, compensation, divider, DAC,
output capacitor and line_comp as schematics with estimated wire loads. Only
model_agreement and model_agreement_lcen compare the model with the transistors. Each
figure is the worst over the corners tt (1.8 V, 27 °C), slow_cold (ss, 1.5 V, -40 °C) and
fast_hot (ff, 1.98 V, 125 °C), and over the mismatch samples where a row has them (8 a
corner on the loop and threshold rows and on the trimmed error with lcen high, 30 on the
trimmed error with lcen low, 10 on the PTAT start-up). Rows marked stretch gate nothing.
The same run gives the datasheet (doc/datasheet.md). Its loop and rejection curves come
from nominal runs at mid-scale codes (`signoff sim signoff/nukta_rail.toml stability
--corner tt,slow_cold,fast_hot --samples 0 --at iload=0,2m` and `psrr ... --samples 0
--at iload=2m`), because the whole run holds only mismatch samples there.

The specification's rows:

| row | condition | limit | worst | where | status |
|---|---|---|---|---|---|
| main_typical | untrimmed output error at mid-scale codes, 0 and 2 mA: the design centre | at most 2 % | 0.03825 % | tt | met |
| main_corners | untrimmed output error at mid-scale codes, 0 and 2 mA: regulates inside the trim range at every corner and both temperature ends | at most 10 % | 2.113 % | tt temp=125 | met |
| output_error_trimmed | largest \|Vout - 1.2 V\| / 1.2 V after trim, -40 to 125 C, 1.5 to 1.98 V, no load | at most 2 % | 1.479 % | slow_cold sample 29 | met |
| output_error_untrimmed | the same sweep at mid-scale codes, before trim: reported, not bound | reported | 2.114 % |  | reported |
| line_regulation | \|Vout(1.98 V) - Vout(1.5 V)\| / 0.48 V / 1.2 V at 2 mA | at most 1 %/V | 0.3372 %/V | slow_cold | met |
| psrr_100k | supply rejection at 100 kHz, 2 mA, 1.5 V supply | at least 20 dB | 24.65 dB | slow_cold vdd=1.5 sample 4 | met |
| phase_margin | loop phase margin with the 100 pF output capacitor, at 0 and 2 mA | at least 45 deg | 60.04 deg | fast_hot iload=0 sample 8 | met |
| gain_margin | loop gain margin with the 100 pF output capacitor, at 0 and 2 mA | at least 10 dB | 19.6 dB | tt iload=2m sample 1 | met |
| startup | time after the supply source reaches 1.5 V until Vout stays within 1% of its final value (0 if already there), 1 us and 1 ms ramps | at most 30 us | 26.66 us | slow_cold ramp=1u | met |
| ptat_startup | self-biased PTAT generator: time after the supply source reaches 1.5 V until its current stays within 2% of its final value (0 if already there) | at most 30 us | 22.27 us | slow_cold ramp=1u sample 7 | met |
| startup_branch_off | current left in the start-up branch once the generator runs (it is also counted in the quiescent current) | at most 200 nA | 133.1 nA | fast_hot ramp=1u | met |
| output_noise | output noise 0.1 to 10 kHz at 2 mA, integrated from .noise on transistors | at most 150 uVrms | 80.83 uVrms | fast_hot | met |
| quiescent_current | supply current at 1.8 V, 27 C, no load, taken from a settled transient | at most 80 uA | 76.57 uA | fast_hot temp=27 vdd=1.8 | met |
| model_agreement | largest \|Vout(model) - Vout(transistors)\| after trim, -40 to 125 C | at most 3 mV | 0.6068 mV | fast_hot | met |
| tc_box_trimmed | box temperature coefficient after trim at 1.8 V: (max - min) / (1.2 V * 165 C) | at most 100 ppm/C | 84.96 ppm/C |  | stretch, met |
| load_step_undershoot | undershoot for a 0.1 to 2 mA load step with 1 us edges | at most 150 mV | 50.99 mV |  | stretch, met |

Rows of our own, for the trim ends, the load range to 5 mA (10 mA as stretch), the
margins at three standard deviations of matching, the compensation mode (lcen high),
supply dips, the overshoot path and the return to light load:

| row | condition | limit | worst | where | status |
|---|---|---|---|---|---|
| phase_margin_dtrim0 | loop phase margin at dtrim 0, ptrim 31, 0, 2 and 5 mA, 100 pF | at least 45 deg | 56.43 deg | fast_hot dcode=0 iload=0 pcode=31 sample 8 | met |
| gain_margin_dtrim0 | loop gain margin at dtrim 0, ptrim 31, 0, 2 and 5 mA, 100 pF | at least 10 dB | 19.58 dB | tt dcode=0 iload=2m pcode=31 sample 3 | met |
| phase_margin_dtrim31 | loop phase margin at dtrim 31, ptrim 0, 0, 2 and 5 mA, 100 pF | at least 45 deg | 65.98 deg | fast_hot dcode=31 iload=0 pcode=0 | met |
| gain_margin_dtrim31 | loop gain margin at dtrim 31, ptrim 0, 0, 2 and 5 mA, 100 pF | at least 10 dB | 20.26 dB | tt dcode=31 iload=2m pcode=0 | met |
| phase_margin_5ma | loop phase margin at mid-scale codes, 5 mA, 100 pF | at least 45 deg | 75.19 deg | tt iload=5m sample 8 | met |
| gain_margin_5ma | loop gain margin at mid-scale codes, 5 mA, 100 pF | at least 10 dB | 22.07 dB | fast_hot iload=5m sample 1 | met |
| psrr_100k_5ma | supply rejection at 100 kHz, 5 mA, 1.5 V supply | at least 20 dB | 23.85 dB | slow_cold iload=5m vdd=1.5 sample 4 | met |
| phase_margin_3sigma | loop phase margin at mid-scale codes, 0 and 2 mA, mean less three sigma | at least 45 deg | 56.95 deg | fast_hot iload=0, 3sigma of 8 samples | met |
| gain_margin_3sigma | loop gain margin at mid-scale codes, 0 and 2 mA, mean less three sigma | at least 10 dB | 18.22 dB | tt iload=2m, 3sigma of 8 samples | met |
| phase_margin_dtrim0_3sigma | loop phase margin at dtrim 0, ptrim 31, 0, 2 and 5 mA, mean less three sigma | at least 45 deg | 51.06 deg | tt dcode=0 iload=0 pcode=31, 3sigma of 8 samples | met |
| gain_margin_dtrim0_3sigma | loop gain margin at dtrim 0, ptrim 31, 0, 2 and 5 mA, mean less three sigma | at least 10 dB | 18.24 dB | tt dcode=0 iload=2m pcode=31, 3sigma of 8 samples | met |
| phase_margin_5ma_3sigma | loop phase margin at mid-scale codes, 5 mA, mean less three sigma | at least 45 deg | 68.47 deg | tt iload=5m, 3sigma of 8 samples | met |
| gain_margin_5ma_3sigma | loop gain margin at mid-scale codes, 5 mA, mean less three sigma | at least 10 dB | 20.68 dB | tt iload=5m, 3sigma of 8 samples | met |
| psrr_100k_3sigma | supply rejection at 100 kHz, 2 mA, 1.5 V supply, mean less three sigma | at least 20 dB | 23.42 dB | slow_cold vdd=1.5, 3sigma of 8 samples | met |
| psrr_100k_5ma_3sigma | supply rejection at 100 kHz, 5 mA, 1.5 V supply, mean less three sigma | at least 20 dB | 22.65 dB | slow_cold iload=5m vdd=1.5, 3sigma of 8 samples | met |
| startup_peak | highest Vout during start-up, 1 us and 1 ms ramps, 0 and 2 mA: 5 % over nominal | at most 1.26 V | 1.208 V | slow_cold ramp=1m | met |
| line_comp_branch_current | supply current of line_comp with lcen high at 1.98 V, fb_force held at 0.6 V | at most 3 uA | 1.54 uA | fast_hot | met |
| line_comp_off_current | supply current of line_comp with lcen low at the corner's supply | at most 10 nA | 0.047 nA | fast_hot | met |
| line_regulation_lcen | \|Vout(1.98 V) - Vout(1.5 V)\| / 0.48 V / 1.2 V at 2 mA, lcen high | at most 0.1 %/V | 0.04757 %/V | tt lcen=1 | met |
| line_regulation_lcen_light_heavy | \|Vout(1.98 V) - Vout(1.5 V)\| / 0.48 V / 1.2 V at 0 and 5 mA, lcen high | at most 0.15 %/V | 0.05087 %/V | tt iload=0 lcen=1 | met |
| line_regulation_lcen_spread | line regulation at 2 mA with lcen high over mismatch: printed, not bound | reported | 0.04549 %/V |  | reported |
| output_error_trimmed_lcen | largest \|Vout - 1.2 V\| / 1.2 V after a trim with lcen high, -40 to 125 C, 1.5 to 1.98 V, no load | at most 2 % | 1.346 % | slow_cold lcen=1 sample 5 | met |
| quiescent_current_lcen | supply current at 1.8 V, 27 C, no load, lcen high | at most 80 uA | 77.52 uA | fast_hot lcen=1 temp=27 vdd=1.8 | met |
| psrr_100k_lcen | supply rejection at 100 kHz, 2 mA, 1.5 V supply, lcen high | at least 20 dB | 26.24 dB | slow_cold lcen=1 vdd=1.5 | met |
| output_noise_lcen | output noise 0.1 to 10 kHz at 2 mA, lcen high | at most 150 uVrms | 80.83 uVrms | fast_hot lcen=1 | met |
| phase_margin_dtrim0_lcen | loop phase margin at dtrim 0, ptrim 31, no load, 100 pF, lcen high | at least 45 deg | 59.5 deg | fast_hot dcode=0 iload=0 lcen=1 pcode=31 | met |
| model_agreement_lcen | largest \|Vout(model) - Vout(transistors)\| after trim with lcen high, -40 to 125 C | at most 3 mV | 0.6063 mV | fast_hot lcen=1 | met |
| lcen_toggle | excursion of Vout beyond its two DC levels when lcen rises and falls at 2 mA, per cent of 1.2 V | at most 1 % | 0.03008 % | fast_hot | met |
| pass_headroom | vdd - vg at no load, mid-scale codes and every pair of dtrim and ptrim ends; the error amplifier's pull-up loses its gain below about 0.3 V | at least 0.3 V | 0.3728 V | fast_hot | met |
| line_regulation_5ma | \|Vout(1.98 V) - Vout(1.5 V)\| / 0.48 V / 1.2 V at 5 mA | at most 1 %/V | 0.3457 %/V | slow_cold iload=5m | met |
| output_noise_5ma | output noise 0.1 to 10 kHz at 5 mA, integrated from .noise on transistors | at most 150 uVrms | 80.86 uVrms | fast_hot iload=5m | met |
| load_regulation_5ma | \|Vout(5 mA) - Vout(0)\| / 1.2 V at a 1.5 V supply, DC | at most 0.5 % | 0.1338 % | fast_hot iload=5m iload_high=10m vdd=1.5 | met |
| startup_5ma | time after the supply source reaches 1.5 V until Vout stays within 1 % of its final value, 1 us and 1 ms ramps, no load and 240 Ohm | at most 30 us | 26.66 us | slow_cold ramp=1u rload=240 | met |
| startup_peak_5ma | highest Vout during start-up, 1 us and 1 ms ramps, no load and 240 Ohm | at most 1.26 V | 1.208 V | slow_cold ramp=1m rload=240 | met |
| load_step_undershoot_5ma | undershoot for a 0.1 to 5 mA load step with 1 us edges | at most 150 mV | 87.97 mV | fast_hot iload=5m | met |
| line_regulation_10ma | \|Vout(1.98 V) - Vout(1.5 V)\| / 0.48 V / 1.2 V at 10 mA | at most 1 %/V | 0.7101 %/V |  | stretch, met |
| output_noise_10ma | output noise 0.1 to 10 kHz at 10 mA, integrated from .noise on transistors | at most 150 uVrms | 80.88 uVrms |  | stretch, met |
| load_regulation_10ma | \|Vout(10 mA) - Vout(0)\| / 1.2 V at a 1.5 V supply, DC, from the same sweep as the 5 mA row | at most 0.5 % | 0.23 % |  | stretch, met |
| startup_10ma | time after the supply source reaches 1.5 V until Vout stays within 1 % of its final value, 1 us and 1 ms ramps, no load and 120 Ohm | at most 30 us | 26.66 us |  | stretch, met |
| startup_peak_10ma | highest Vout during start-up, 1 us and 1 ms ramps, no load and 120 Ohm | at most 1.26 V | 1.208 V |  | stretch, met |
| load_step_undershoot_10ma | undershoot for a 0.1 to 10 mA load step with 1 us edges | at most 150 mV | 126.2 mV |  | stretch, met |
| phase_margin_10ma | loop phase margin at mid-scale codes, 10 mA, 100 pF | at least 45 deg | 78.76 deg |  | stretch, met |
| gain_margin_10ma | loop gain margin at mid-scale codes, 10 mA, 100 pF | at least 10 dB | 24.21 dB |  | stretch, met |
| psrr_100k_10ma | supply rejection at 100 kHz, 10 mA, 1.5 V supply | at least 20 dB | 17.15 dB |  | stretch, missed |
| dip_peak_tt_noload | highest Vout from the dip on, supply dip to 1.1 V for 10 us recovered in 1 us, no load | at most 1.26 V | 1.254 V | tt depth=1.1 length=10u rload=1g | met |
| dip_settle_tt_noload | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.1 V for 10 us recovered in 1 us, no load | at most 30 us | 0.4472 us | tt depth=1.1 length=10u rload=1g | met |
| dip_peak_tt_5ma | highest Vout from the dip on, supply dip to 1.0 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 1.26 V | 1.254 V | tt depth=1.0 length=1m rload=240 | met |
| dip_settle_tt_5ma | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.0 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 30 us | 0.04399 us | tt depth=1.0 length=1m rload=240 | met |
| dip_peak_slow_cold_noload | highest Vout from the dip on, supply dip to 1.1 V for 10 us recovered in 1 us, no load | at most 1.26 V | 1.251 V | slow_cold depth=1.1 length=10u rload=1g | met |
| dip_settle_slow_cold_noload | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.1 V for 10 us recovered in 1 us, no load | at most 30 us | 1.907 us | slow_cold depth=1.1 length=10u rload=1g | met |
| dip_peak_slow_cold_5ma | highest Vout from the dip on, supply dip to 1.0 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 1.26 V | 1.324 V | slow_cold depth=1.0 length=1m rload=240 | missed, pending |
| dip_settle_slow_cold_5ma | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.0 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 30 us | 2.629 us | slow_cold depth=1.0 length=1m rload=240 | met |
| dip_peak_fast_hot_noload | highest Vout from the dip on, supply dip to 1.3 V for 1 ms recovered in 1 us, no load | at most 1.26 V | 1.248 V | fast_hot depth=1.3 length=1m rload=1g | met |
| dip_settle_fast_hot_noload | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.3 V for 1 ms recovered in 1 us, no load | at most 30 us | 0.5643 us | fast_hot depth=1.3 length=1m rload=1g | met |
| dip_peak_fast_hot_5ma | highest Vout from the dip on, supply dip to 1.2 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 1.26 V | 1.245 V | fast_hot depth=1.2 length=1m rload=240 | met |
| dip_settle_fast_hot_5ma | time after the supply is back until Vout stays within 1% of its final value, supply dip to 1.2 V for 1 ms recovered in 1 us, 240 ohm (5 mA) | at most 30 us | 0.6691 us | fast_hot depth=1.2 length=1m rload=240 | met |
| dip_vg_5ma | highest vg from 2 us after the supply reaches the dip's depth to the recovery, dips to 0.9 to 1.3 V for 10 us, 240 ohm (5 mA) | at most 0.05 V | 0.0411 V | tt depth=1.3 length=10u rload=240 | met |
| dip_vg_5ma_fast_hot | highest vg from 2 us after the supply reaches the dip's depth to the recovery, dips to 0.9 to 1.2 V for 10 us, 240 ohm (5 mA) | at most 0.05 V | 0.03331 V | fast_hot depth=1.2 length=10u rload=240 | met |
| load_return_overshoot | overshoot for a 5 to 0.1 mA return with 1 us edges, after 30 us at 5 mA (history 0), a hold at 5 mA from the operating point (history 1), a power-up into a 5 mA resistive load (history 2) and a supply dip to 1.2 V for 20 us at 5 mA (history 3) | at most 150 mV | 64.17 mV | fast_hot history=3 iload=5m | met |
| load_return_undershoot | undershoot for a 5 to 0.1 mA return with 1 us edges, after the same four histories as load_return_overshoot | at most 150 mV | 86.22 mV | tt history=2 iload=5m | met |
| load_step_overshoot | overshoot for a 2 to 0.1 mA return after 30 us at 2 mA, 1 us edges (the run of load_step_undershoot) | at most 150 mV | 35.83 mV | fast_hot | met |
| load_step_overshoot_5ma | overshoot for a 5 to 0.1 mA return after 30 us at 5 mA, 1 us edges | at most 150 mV | 61.05 mV | fast_hot iload=5m | met |
| overshoot_threshold_min | rise of the tap above the regulation point, as a share of the 1.2 V output, at which the overshoot path pulls 5 uA into vg | at least 1 % | 1.072 % | slow_cold sample 7 | met |
| overshoot_threshold_max | rise of the tap above the regulation point, as a share of the 1.2 V output, at which the overshoot path pulls 5 uA into vg | at most 4 % | 3.165 % | fast_hot sample 5 | met |
| overshoot_threshold_min_3sigma | rise of the tap above the regulation point at which the overshoot path pulls 5 uA into vg, mean less three sigma | at least 1 % | 0.7687 % | slow_cold, 3sigma of 8 samples | missed, pending |
| overshoot_threshold_max_3sigma | rise of the tap above the regulation point at which the overshoot path pulls 5 uA into vg, mean plus three sigma | at most 4 % | 3.76 % | fast_hot, 3sigma of 8 samples | met |

The drawn core's own rows:

| row | condition | limit | worst | where | status |
|---|---|---|---|---|---|
| idac_min | PTAT current handed to the DAC, into its input diode, settled after a 1 us supply ramp | at least 2.5 uA | 3.204 uA | slow_cold | met |
| idac_typical | PTAT current handed to the DAC at the design centre, 4.5 uA within 10 % | 4.05 to 4.95 uA | 4.51 uA | tt | met |

The three planted circuit faults are caught in the same run: the DAC's 16-unit leg drawn
at twice its width fails main_typical, the Miller capacitor returned to vout fails
phase_margin_dtrim0, and line_comp's output device drawn at the width of its diode fails
line_regulation_lcen. The core's planted layout fault is caught by LVS. doc/release.md
keeps the earlier release runs. No release run was made for this edition, because rows
stand in signoff/pending. The model's trim yield over 10,000 parts a corner in both modes
is in doc/yield.md.

`make record` copies a whole run's figures and curves into doc/data, and `make datasheet`
draws doc/datasheet.md and its plots from them. Four targets stay out of CI and keep their
results in doc/: `make crossings` (doc/crossings.md), `make dips` (the grid of supply dips,
doc/dips.md), `make edges` (load-step edges from 10 ns to 1 µs, doc/edges.md) and `make
mismatch-split` (mismatch confined to one block or device group, doc/mismatch_split.md,
not run again since the overshoot path and the new CC2 switch). `make dips`, `make
edges` and `make crossings` were run on this circuit (crossings with lcen low, as its
testbenches have no lcen condition).

## Quiescent current

The specification allows 80 µA at 1.8 V, 27 °C and no load. The budget below is the
split at the ff process, where the current is highest, from the settled transient of the
iq testbench with the core extracted (`signoff sim signoff/nukta_rail.toml iq --corner
fast_hot`, commit 59a1031). The overshoot detector's share was found by disconnecting its
branches in a copy of an earlier run, and the hold's from the drain currents of its
three bias devices at the same operating point. The other branches were split with
ammeters in a copy of the macro's netlist before the detector was added, and were not
measured again. They add up to the whole figure of the run.

| branch, by its supply current | ff process |
|---|---|
| reference core without the overshoot detector (PTAT generator, start-up, CTAT generator, error amplifier) | 25.8 µA |
| overshoot detector (its two copies and the bias of its pull-up limit) | 3.6 µA |
| hold on the pull-up limit's gate (MHS, MHT, MHG) | 0.7 µA |
| pass device: the divider with the PTAT DAC's sink, and the Rz bias (1.8 µA) | 43.3 µA |
| pass-device replicas for Rz and the CC2 switch | 2.5 µA |
| divider switches and DAC supply | 0.5 µA |
| total with lcen low | 76.6 µA |
| line_comp with lcen high | 1.0 µA |
| total with lcen high | 77.5 µA |

The detector was planned at 2 µA. Its copies carry half the first stage's load current,
because less leaves its output node too slow with its wiring (doc/failures.md). The Rz
bias and the replicas scale with the pass device's current, and take 2.0 µA at tt.
line_comp draws most at the top of the supply range, 1.54 µA at 1.98 V and fast_hot
(line_comp_branch_current), which is inside the 3 µA planned for it.

## Layout

The reference core (ptat_gen, startup, ctat_gen and error_amp) is drawn as one flat cell,
ref_core, of 280.7 × 170.7 µm (47,912 µm², the drawn layout's area as reported by
`signoff run signoff/ref_core.toml` on commit 865466d). layout/ref_core.tcl places every
device with Magic's kit generators and draws every wire, and `make layout` writes
build/layout/ref_core.gds. The PTAT pair is interdigitated with dummies in its own guard
ring, the input pair is a one-row common centroid (D A B B A D), and the NMOS mirrors and
their degeneration resistors sit side by side in one orientation. The overshoot
detector's copies MO1 and MO2 sit side by side between the cross-coupled loads, its mirror
(MOE and MOD) sits in the PMOS row, and the fast pull-up MOF is placed next to MP2, where
its drain joins vg. The limiter MOA and its diode MDA sit beside MOF, so that flim stays
within the two devices. The error amplifier has its own spines between its PMOS and the
input pair, so that x1, x2 and vg stay short. The start capacitor MCS fills the free end
of the start-up band under the start track.

The slope capacitor MCA is drawn as two guard rings of five fingers at the far end of the
start-up band, because its 30 µm fingers would otherwise leave the middle ones too far
from a tap. The compensation capacitor XCU sits at the free end of the PTAT row. arm
reaches MCA, MSA and MOA by one riser at the right edge and one track in channel 3,
which it shares with pg far from pg's own end.

The hold on arm takes no extra area. MH1, the replica of MDA, is drawn directly above MDA
in the same orientation and well. The other eight devices fill the free end of the NMOS
row in two tiers. MHR and MHP sit side by side on the row's rail, with MHS next to MSA,
and MHM and MHL (side by side, in a well of their own), MHB, MHT and MHG hang from a
second rail under channel 2. hb1, hc1, hct, gf and arm's feed to MHP and MHB run on tracks
between the tiers. Only hb1 and one vdd drop cross channel 2, and gf never leaves the
tiers.

In the extracted layout (`signoff extract signoff/ref_core.toml`) vg carries 28.7 fF of
wire, arm couples at most 0.48 fF to x1, x2, vg or od, and gf has no coupling to vg or od.

The start-up branch has its own supply pin, vdd_start, which the macro ties to vdd. The
pass device, divider, DAC, capacitors and line_comp stay schematic.

![ref_core layout](doc/ref_core_layout.png)

## Working with it

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (with
its Python module in `$PYTHON_EXE` for the layout picture), GNU make, Python 3.11 with
numpy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off tool that judges every figure against the locked limits. Only a run that ends
in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

    make            # netlists every schematic and runs the main testbench at tt
    bash .ci/run    # installs the Python packages, runs the tests and the whole sign-off

`.ci/run` ends in `make test`, which runs pytest, draws the core's layout and runs
`signoff run` on every configuration in `signoff/`. On a clean clone of commit 5382e7f
with an empty HOME it took 24 min 19 s on 8 cores (2026-12-25), 1,250 s of it for the
macro's rows. Open items stand in `signoff/pending`,
which CI prints. While designing, `signoff sim signoff/nukta_rail.toml
BENCH --corner tt` runs one testbench at one corner. A deck run by hand in plain ngspice
needs the kit's `.spiceinit` settings (`set ngbehavior=hsa`), which `signoff` supplies.

Some targets stay out of CI because they take longer or are recorded by hand. `make
record` copies the figures and curves of the last whole `signoff run` into doc/data/,
and `make datasheet` writes doc/datasheet.md and its plots from doc/data/ alone. `make
yield` trims 10,000 model parts a corner in each mode of lcen (doc/yield.md), `make
crossings` runs each block at the crossings of the specification's ranges
(doc/crossings.md), and `make dips`, `make edges` and `make mismatch-split` record the
supply-dip grid, the load-step edges and the mismatch split (doc/dips.md, doc/edges.md,
doc/mismatch_split.md). The mismatch split builds ref_core from its schematic leaves,
not from the drawn core, because it cuts the device groups out of the leaf netlists by
instance name. Its ranking is compared with the spread of the extracted core in
doc/mismatch_split.md, and no row of the sign-off depends on it.

| folder | contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf blocks (cells/divider.py types out the divider) |
| netlist/ | hand-written SPICE of ref_core and the macro |
| layout/ | the core's layout script and its picture script |
| crossings/ | the crossings configuration and its table script, run by `make crossings` |
| edges/, mismatch/ | the configurations of `make edges` and `make mismatch-split` |
| benches/ | ngspice testbenches of the whole macro, and block testbenches in benches/blocks/ |
| nukta_rail/ | trim procedure, model, the trim and model testbenches, measurements, yield, record and datasheet |
| tests/ | pytest, with test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro, and the drawn core), the copy of the locked limits, and the pending list |
| doc/ | datasheet and its recorded data, design review, design failures, crossings, yield, release runs |

## Using the macro

The macro needs vdd, vss, the ten trim pins and lcen. vout carries its own 100 pF, so no
capacitor is added outside, and the load may be anywhere from 0 to 5 mA. The
specification's rows hold at 2 mA, and rows of our own hold the same figures at 5 mA.
Load steps with edges faster than about 500 ns undershoot by more than 150 mV at 5 mA
(doc/edges.md), and the return from 5 mA overshoots by at most 64 mV with 1 µs edges,
whatever the load's history (load_return_overshoot in the run under Results).

A supply dip below regulation leaves the rail as high as the pass device allows. After
the supply returns, the output peaks at most 1.254 V with no load, whatever the dip's
depth and length, and at most 1.254 V at 5 mA at tt and fast_hot (doc/dips.md). At
slow_cold with 5 mA, dips to 1.0 and 1.1 V for 10 µs or longer peak at up to 1.324 V,
because the reference itself comes back high for 1 to 2 µs. A recovery can also dip the
output below its level by up to about 170 mV for less than 1 µs, as the pull-up takes vg
close to vdd and the amplifier brings it back (copies of the dip grid's run folders with
the hold added to the extracted netlist, before the core was drawn again; no row holds
it).

The trim pins and lcen are static CMOS levels referred to vdd. They are meant to be tied
to fuses or to always-on registers, and they must not change while the rail is in use.
lcen high suits a rail whose supply moves in use, and lcen low saves the branch's current
where the supply is held. A part is trimmed with lcen at the level it will run with,
because the branch adds about 3 mV at the output (its DC share) and its own temperature
drift, which the codes correct. A toggle of lcen while the rail runs moves the output by
that share and nothing more (row lcen_toggle).

Trim is done once per part at test, with no load at 1.8 V and lcen at its level in use.
The output is read at 27 and 110 °C with both codes at mid-scale. The slope code ptrim
is chosen first, together with the absolute code that will follow it, because that step
scales the CTAT term and so its slope. A fresh reading at 27 °C with the slope code
applied then sets the absolute code dtrim. The procedure is `nukta_rail.trim.trim()`,
and it uses the divider's own k(code) table (`nukta_rail/divider_table.py`, generated by
`cells/divider.py`) and the DAC's gain per code (`nukta_rail/design.py`). The start-up
time rows hold at mid-scale codes. At slow_cold on the 1 µs ramp, start-up takes longer
than 30 µs at codes that set the output low (dtrim 0 with ptrim 31, for example) and for
some trimmed mismatch samples.

The Python model (`nukta_rail/model.py`) gives the output from the blocks' own figures.
It is there for work that is too long to run on transistors, such as the trim yield over
many parts (`make yield`), and for a first estimate of what a change in one block does to
the output. Its parameters come from block testbenches at each corner, and the sign-off
holds it to the transistors within 3 mV after trim.

The macro holds no synthesised logic, because the trim codes are static pins. A logic
testbench, a reset test in Icarus and an OpenROAD flow therefore do not apply.

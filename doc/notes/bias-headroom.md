# Bias and DAC devices near triode at the slow corners

The gm bench prints, at the held code, the least vds - vdsat over the bias and DAC devices that must be saturated (|vds| - |vdsat| for a pfet), with the device that sets it (figures bias_headroom_mv and headroom_BLOCK_DEVICE_mv). The set is the mirror outputs, diodes, cascodes and copies that carry current at a held code. The switches and the triode half of the vcp generator are left out, and so are the vcm and step copies, which carry current only during the search. On revision 2d2e44d, `signoff sim signoff/jolcg.toml gm --corner ss_cold --samples 0` gave -9.2 mV at xidac.xmcs and the run at ss_hot gave -19.6 mV at xbias.xmp6. The ib3 cascode xidac.xm3c had 52 mV at ss_hot.

## Causes

vcp was set by 22 units into a long, narrow pfet diode (l = 2 um, 5.5 um wide), so it sat one diode voltage below VDD. That voltage follows the law of an l = 2 um device, not that of the l = 0.5 um cascodes and top devices, and vcp fell to 0.11 V at ss_cold (the sink xmcs below its vdsat) while it stayed at 0.20 V at ss_hot, which left the cascodes short of room against the gain stage's diode at 1.03 V.

VB6 was a copy of the pfet reference into 131 kohm of res_high_po. At ss_hot the high resistor corner and 125 C took VB6 to 1.50 V, which left 198 mV across the copy at 1.7 V against its vdsat of 217 mV. The same product of a fixed current and a resistor took VB6 to 1.15 V at ss, 1.8 V, 27 C with low passives, where the buffer's sink M5 kept only 24 mV of room.

## Fix

vcp now sits a cascode gate-source voltage and a triode drop below VDD. The 22-unit sink draws its current through a pfet diode at the density of the cascodes (xmcd, l = 0.5 um) and a narrow pfet in triode above it (xmct, 3 um, l = 0.5 um) whose gate is vcp. The triode drop is 0.21 to 0.28 V and grows with the vdsat of the top devices over the corners, so the top devices keep 100 to 160 mV over vdsat and vcp rises to 0.23 V at ss_cold and 0.42 V at ss_hot. The vcp line keeps the sink's 22 units, so its slew onto the cascode gates is unchanged.

VB6 now comes from a pfet line of its own at an eighth of the reference's density (4 units into 32 um, l = 1 um), whose copy (128 um, 21 uA) has a vdsat near 0.10 V at ss_hot against 0.22 V before. The copy feeds a diode-connected nfet at the current density of M6 (0.42 um, l = 0.15 um) over 18 kohm. VB6 is then a gate-source voltage like that of M6 over a resistor drop, so OUT follows a drop of 0.37 V at tt rather than the spread of the whole of VB6. Its narrow width puts its gate-source voltage 0.05 to 0.10 V above that of M6, most at the slow corners, and the resistor is sized with that offset. VB6 is 1.38 V at tt as before.

## Results

Least vds - vdsat (mV) with its device, at the held code (bias_headroom_mv) and at the strobes of the search (search_headroom_mv), from `signoff sim signoff/jolcg.toml gm --corner CORNER --samples 0` at the five corners and `signoff sim benches/crossings.toml gm --corner CORNER --samples 0` at the crossings. The figures before come from the same bench run on the circuits of 2d2e44d, with xmcb in the held set in place of the devices that were added.

| Corner | Code | Held, before | Held, after | Search, before | Search, after |
|---|---|---|---|---|---|
| tt | 17 | 94.6 (xidac.xmcs) | 128.0 (xidac.xm3p) | 146.2 (xidac.xmxc) | 99.3 (xidac.xmxp) |
| ss_cold | 16 | -9.2 (xidac.xmcs) | 114.0 (xidac.xmcs) | 191.0 (xidac.xmrp) | 88.8 (xidac.xmrp) |
| ss_hot | 26 | -19.6 (xbias.xmp6) | 90.7 (xbias.xmp6) | -74.5 (xidac.xmxc) | 52.1 (xbias.xmpc) |
| ff_cold | 6 | 196.5 (xidac.xmcs) | 162.6 (xidac.xm3p) | 249.3 (xidac.xmxp) | 117.4 (xidac.xmxp) |
| ff_hot | 16 | 242.8 (xidac.xmcs) | 149.0 (xidac.xmpd) | -56.6 (xidac.xmxc) | 109.6 (xidac.xmxp) |
| ss_1v9_cold | 13 | 163.1 (xidac.xmcs) | 134.7 (xidac.xm3p) | 244.2 (xidac.xmrp) | 123.7 (xidac.xmrp) |
| ff_1v7_hot | 22 | 55.0 (xidac.xmcs) | 116.4 (xidac.xm3p) | -93.5 (xidac.xmxc) | 88.0 (xidac.xmxc) |
| ss_passives_low | 18 | 77.1 (xidac.xmcs) | 126.2 (xidac.xm3p) | 124.1 (xidac.xmxc) | 102.1 (xidac.xmxp) |
| ff_passives_high | 11 | 35.7 (xbias.xmp6) | 154.3 (xidac.xm3p) | 123.1 (xidac.xmxc) | 130.7 (xidac.xmxp) |
| tt_1v7_hot | 25 | 37.3 (xidac.xmcs) | 105.4 (xidac.xm3p) | -84.3 (xidac.xmxc) | 89.2 (xidac.xmxc) |

The held codes are unchanged at every corner and crossing. The 20 mismatch samples at tt and ff_cold (`signoff sim signoff/jolcg.toml gm --corner tt` and `--corner ff_cold`) keep bias_headroom_mv between 108 and 178 mV.

The step copies and the vcm copy carry current only during the search, so the bench judges them at the five strobes of its search instead (figure search_headroom_mv, with search_headroom_BLOCK_DEVICE_mv). Before the fix the step copy into X_r (xidac.xmxc) was in triode at the strobes where X_r sits high: -74.5 mV at ss_hot, -56.6 mV at ff_hot, -93.5 mV at ff_1v7_hot and -84.3 mV at tt_1v7_hot. With the new vcp every step copy keeps at least 88 mV at the corners and crossings, and the least search figure is that of the vcm copy xbias.xmpc, 52.1 mV at ss_hot, which the fix does not touch. A development operating point at the held code puts the buffer's sink M5 at 181 to 318 mV of room at the five corners (225 to 263 mV before) and 162 to 337 mV at the crossings (24 to 503 mV before, the least at ss_passives_low).

The added devices move the fixed-seed mismatch draws of every later device in the netlist, so the 20 samples are a new set. The worst sample is 5.23% at tt (4.61% before) and 7.72% at ff_cold (6.52% before), against 10%. At ff_cold the sigma of the balance term is 3.15% (3.67% before) and that of the decision terms 1.19% (1.34% before), and the held codes still run from 3 to 10, so the spread of the calibration is unchanged and the worst sample is another draw.

The rest of the circuit moves little. On the whole bench (`signoff sim signoff/jolcg.toml whole --corner ss_cold` and `--corner tt`) settle is 2.349 us and startup 2.371 us at ss_cold (2.350 and 2.371 us before), and the power at tt is 16.18 mW (16.16 mW before). The pd bench at ff_hot (`signoff sim signoff/jolcg.toml pd --corner ff_hot`) gives 0.893 uA (0.892 uA before). The rf bench at ss_cold and ff_hot moves the least S21 by 0.05 dB and NF by under 0.01 dB, and the transistor P1dB at ss_cold moves from -18.12 to -18.29 dBm.

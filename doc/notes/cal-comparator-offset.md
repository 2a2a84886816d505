# Comparator offset larger than its estimate

The first mismatch run of the StrongARM alone (`make comparator-offset`, tt, 20 fixed seeds, with the input coupling and reset of gm_sense and the clock through kit inverters) stopped at sample 3, whose decision did not change anywhere on a ramp of plus and minus 5.6 mV. Samples 1 and 2 had flipped at +0.4 mV and +4.4 mV. The input pair had just been doubled to 16 um2 a side, for which the plan expected a sigma near 1.1 mV.

Three parts of the offset were found by changing one part at a time on the same seeds. The cross-coupled pair of the first cut (0.3 um2 a device) added about as much as the input pair: at 4 um2 (nfets) and 1.2 um2 (pfets) sample 2 fell from 4.4 mV to 2.0 mV, and a still larger latch changed nothing. Doubling the input pair again to 32 um2 a side (l = 1 um, which matched better than w = 64 um at l = 0.5 um) cut the sigma over seeds 1 to 8 from 1.28 mV to 0.95 mV. The rest came from the kickback of the latch meeting the mismatch of the 1 pF MIM coupling capacitors. With ideal capacitors in their place, sample 17 moved from +4.3 mV to -1.2 mV and sample 9 from -2.3 mV to -0.6 mV, while the output inverters, the precharge devices and a larger latch changed the outliers by 10% at most. The gm bench's 20 samples at ff_cold did not change a single held code when the input pair went from 16 to 32 um2 with 1 pF coupling, so the kickback term set the decisions there.

Each comparator input is now coupled through 2 pF (two 1 pF squares), which lowers the kick on the input nodes and the relative mismatch of the capacitors, and the input pair is 32 um2 a side. The sigma over the 20 seeds is 1.26 mV and the worst sample 2.27 mV (doc/comparator_offset.txt), against 1.77 mV and 4.33 mV with 1 pF coupling. At ff_cold one code's worth of gm (3.9%) is about 5.6 mV at X_r, so one sigma of offset is about a quarter of a code there.

The 2 pF coupling first ran with the 1 um reset switches of the 1 pF design. At ss_cold the first trial's input difference at the reset release was then -24 mV (gm bench at ss_cold, schematic), since the pfet half of each reset switch conducts weakly at VCM and the inputs start the first trial far from VCM. The search held code 15 with gm 2.0% low, and gm_rounding read 3.6. The reset switches are now 2 um, and the same run gives -1.2 mV at the first release, 0.2 mV at the later ones, and code 16 with gm 0.56% high.

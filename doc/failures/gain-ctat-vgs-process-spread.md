# A VGS over R share moved the gain with process

The first temperature fix added a current of VSG over Rc to the OTA's bias leg, with VSG from a pfet_01v8_lvt at a PTAT current and Rc of 200 res_high_po segments.
It held the shape of the gain over temperature, but the channel gain at 27 C came out at 0.941 (ss at 1.62 V), 0.916 (tt at 1.8 V) and 0.890 (ff at 1.98 V). With the supply term of that cut (about 2.4 % over the range) taken out, that is about 5 % each way from process, where the PTAT bias alone had given 1 %.
The runs were DC sweeps of a scratch copy of the channel (schematic OTA, three points about vd = 0) at each process corner, not kept in the project.

Cause: the lvt threshold moves about 60 mV between ss and ff, which is 20 % of a 0.28 V VSG, and the share of the gain that the CTAT current carries takes that spread with it.
A larger VSG lowers the relative spread but needs a larger share for the same slope, so no VGS does much better.
The same first cut also overshot: with 19 % of the leg from VSG (-0.69 %/K) the gain fell 3.2 % from 0 to 70 C at tt.

Fix: the CTAT current is VEB of the kit's vertical PNP (pnp_05v5_W3p40L3p40) over Rc, which the kit models with no process spread (0.5919, 0.5921 and 0.5914 V at 3 nA and 0 C for tt, ss and ff).
The PNP's base sits on the nFET diode that takes the Rc current, so Rc sees VEB alone, and a small nFET pair with a follower forces the top of Rc to the emitter.
One sixteenth of the Rc current (8 % of the leg) holds the gain within 0.3 % from 0 to 70 C at tt, and the gain at 27 C and 1.8 V is 0.990, 0.998 and 0.982 at tt, ss and ff (gain_temperature bench, `make datasheet`).

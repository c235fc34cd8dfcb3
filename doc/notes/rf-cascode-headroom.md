# Narrow cascode at L = 0.25 um starved M1

The cascode's drain junction is half of the junction budget on OUT (2.5% of
the tank at every corner), which first held M2 near 36 um. As an nfet_01v8
at L = 0.25 um that width needs about 1.36 V of Vgs at 5 mA: M1's drain fell
to 0.44 V at tt and 0.29 V at ss_hot (156 mV above Vdsat there), and through
drain-induced barrier lowering M1 fell to 4.7 mA with the bias mirror
unchanged. An nfet_01v8_lvt of that width kept M1's drain near 0.6 V, but the
specification names nfet_01v8 for the cascode.

Fix: M2 is an nfet_01v8 of 12 fingers of 5 um at L = 0.25 um, and the bias
mirror's second ratio grows from 118 to 128 fingers. M1 carries 5.1 to
5.9 mA by corner (5.5 mA at tt). The junction share of the tank then exceeds
the 2.5% budget (pending list), while cal_code holds at every corner.

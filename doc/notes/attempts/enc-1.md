# enc, attempt 1

Figure before: 300 e rms at tt (noise bench on the first-cut schematic). The folding sinks gave
212 e, the input pair 145 e, the PMOS load 128 e, and the VREF_IN filter 60 e.

Change: the folding sinks were made longer with a lower W/L (60 um by 4 um at 175 uA), the
PMOS mirror larger (160 um by 4 um), the NMOS cascodes longer, the amplifier's bias gates
low-pass filtered (1 Mohm, 5 pF), and the gates of the feedback and filter PMOS made small,
because the kit's model gives their gate current a shot noise (igig) of up to 95 e.

Result: 243 e at tt, 232 e at ss_cold, 219 e at ff_cold, 283 e at ss_hot (full sign-off run).
It fell short at ss_hot, where the folding sinks, the input pair and the PMOS load still
contribute about 100 e each. The next step is a lower gm in the folding sinks (source
degeneration), which needs the comparator trip raised to keep the output floor below it.

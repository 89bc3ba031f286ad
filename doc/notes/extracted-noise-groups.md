# ENC groups empty on the extracted core

On Magic's extraction of the core, the noise bench gave 0 e for the input pair, the folding
sinks and the cascodes, and lumped the whole core into the amplifier bias group. The
extracted devices are numbered (X0, X1, ...), while the groups of `enc_post.py` match the
schematic's names (xcsp.xcore.xm1 and so on).

Fix: the merged netlist gives each device the schematic's name, found by its model, gate,
drain and source, body and length, so the groups and probes find it again. Note that the
kit's post-layout switch (pre_layout=0 on extracted devices) drops the model's own overlap
and fringe terms, and the ENC at tt reads 122 e on the extraction against 129 e on the
schematic. With pre_layout left at 1 and Magic's capacitance added it reads 131 e.

# Nodesets naming nets of the extracted view only

`make nodeset` wrote a level for every net of the idle run, and that run simulates rajo_cmfb extracted. Magic names the nets that carry no label itself (net_0_4_161_55 and nine more inside xcmfb), and those names went into benches/lib/nodeset.spice. Every testbench that includes the file stopped with ".nodeset syntax error" when run with `--schematic`, so the schematic column of the datasheet could not be made (make datasheet at commit b1e3ef7, the schematic run of openloop, cmloop, step, idle and noise at all five corners). CI simulates the extracted view only and did not see it.

tools/nodeset.py now keeps a net inside a drawn block only if the block's schematic netlist names it too. The regenerated files lost 48 lines each. CI and both views of make datasheet at commit 0579c0a converge with them.

Noise runs and ngspice memory
=============================

The first deck with one .noise run per sampled charge, each split by generator, was stopped by the kernel's out-of-memory killer at the fast corner after 12.5 GB. ngspice keeps every plot of a session, and each summary holds about 6000 generator vectors. The deck now destroys all plots after each listing is printed, and a corner peaks at 188 MB.

The same deck spent about 3.5 s on each run. The B-source probes make every direct Newton attempt on the held operating point run to its iteration limit before gmin stepping takes over. With option noopiter the runs take under 0.5 s, and the held operating point is the same to five digits (replay of the typical-corner run folder with and without the option).

# Wide-metal spacing that found no neighbour

The first cut of layout/rules.py printed `wide_space_min_um Metal3 none` on hodxo_osc, whose Metal3 buses are 0.6 um wide and sit 0.8 um apart over the pair.

- Cause: it measured with a separation check between a metal layer and the wide part of the same layer. KLayout reports no pair there, because every edge of the wide part is also an edge of the layer.
- Fix: the script takes the space check of the whole layer over the run limit and keeps each pair that has one side on a wide line. On the core it now prints 0.45 um on Metal3 and 0.75 um on Metal4, and the tests of the script still pass (`make pytest`).

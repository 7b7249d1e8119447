# Model bench operating point at ff_cold

The model bench's .ac deck (transmitter, channel14, front end and the eight samplers on a DC snapshot of
the ring's phases) failed at ff_cold in CI with "RHS v(txp_open) - v(txn_open) invalid": the operating
point had failed, so the .ac never ran. With the default sparse solver, dynamic gmin stepping, true gmin
stepping, source stepping and the transient operating point all failed at −40 °C and 0.735 V, and every
node was left at nan. The same deck without its samplers converged, so the four holding latches are what
the sparse solver cannot start.

With `.options klu` the operating point converges at once, and the .ac and the DC sweep of the front
end now run with KLU. ngspice refuses .noise with KLU, so the .ac deck prints every node of its operating
point and the .noise deck starts from them as a .nodeset. Newton then converges in its first attempt.
The DC sweep under KLU meets two singular-matrix warnings before gmin stepping completes; the log check
now drops every such warning of the Newton attempt that starts a stepping sequence which completes, and
still fails on a sequence that does not.

After the change the model bench ran at ff_cold with both wire loads (signoff sim, schematic, 209 and
202 CPU s): acquisition 20.94 µs, margin 0.756 UI, and 0.760 UI with doubled wire loads.

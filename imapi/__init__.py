"""imapi measurement code: reads ngspice output and computes the figures of the benches.

raw    ngspice raw files (binary and ascii), with clear errors for missing or broken files
ac     gain, bandwidth, group delay, polarity, noise integration
rf     S-parameters from port voltages, Touchstone through scikit-rf
harm   harmonics by DFT over whole cycles
bench  what the post scripts share: the run folder, printing figures
"""

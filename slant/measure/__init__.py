"""The post scripts of the benches: each reads a bench's run folder and prints the figures that its rows judge.

startup, device_voltages, headroom, leeson and spur are run by signoff after their benches (signoff/vco.toml
names each), and post holds the options that they share. What writes a table or plot for a manual is in
slant/analysis/.
"""

"""IF 1 dB bandwidth around 8 GHz."""

from report import GHZ, figure, trim_report

from meas.bandwidth import centred_bandwidth

# Report the trim at 26 GHz
if_trim = trim_report(26.0)

# Measure the band around 8 GHz
band = centred_bandwidth(if_trim["frequency"], if_trim["if_response"], f_centre=8e9, drop_db=1.0)
if band.lower_edge is not None:
    print(f"1 dB band {band.lower_edge / GHZ:.3f} to {band.upper_edge / GHZ:.3f} GHz", flush=True)
figure("if_width_ghz", band.width / GHZ)
figure("bw_ghz", band.bandwidth / GHZ)

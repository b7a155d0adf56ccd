"""Mixed-mode Rollett stability of the Gm stage."""

from report import GHZ, figure, run_folder

from meas.stability import differential_stability, read_sparameters

# Judge both input tunings, low band and high band
results = {}
for state, label in ((1, "low band"), (0, "high band")):
    frequency, s = read_sparameters(run_folder() / f"sp_band{state}.txt")
    results[label] = differential_stability(frequency, s, f_min=1e9, f_max=60e9)
    result = results[label]
    print(f"{label}: K {result.k_min:.3f} at {result.k_frequency / GHZ:.1f} GHz, "
          f"mu {result.mu_min:.3f} at {result.mu_frequency / GHZ:.1f} GHz", flush=True)

# Report the worst of both
figure("k_min", min(result.k_min for result in results.values()))
figure("mu_min", min(result.mu_min for result in results.values()))

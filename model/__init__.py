# Sampled loop model

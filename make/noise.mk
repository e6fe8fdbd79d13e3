# Noise shares of the device groups, on the schematic, since the extracted core renumbers its devices

.PHONY: noise-shares
noise-shares: build
	$(SIGNOFF) sim sweeps/noise_shares.toml noise_shares --corner tt,slow,fast --schematic

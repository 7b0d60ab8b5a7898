# ============================================================================
# spec_garbled.yaml            Specification with an unclosed band list
# ============================================================================

block:  harvester
kit:    sky130A
limits: signoff/harvester.limits.toml

carrier:
  frequency: 915 MHz
  band:      [902 MHz, 928 MHz
  band_loss: 1 dB

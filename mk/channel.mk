# ==============================================================================
# channel.mk                host channel ladders and their loss plot
# ==============================================================================

CHANNELS := channel/host15.spice channel/host18.spice

.PHONY: channel channel-plot

channel: venv
	$(PYTHON) -m ormatch.channel generate

channel-plot: doc/plots/channel_loss.png

doc/plots/channel_loss.png: $(CHANNELS) ormatch/channel.py | venv
	$(PYTHON) -m ormatch.channel plot --output $@ --work build/channel

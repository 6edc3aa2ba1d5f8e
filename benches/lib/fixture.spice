.include $ROOT/cells/livenc_channel.spice
.include $ROOT/benches/lib/sources.spice

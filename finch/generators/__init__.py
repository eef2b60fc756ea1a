"""Hdl21 generators of the channel's parts; params holds their parameter classes and imports no Hdl21."""

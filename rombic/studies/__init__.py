"""Studies that run the built OTA through signoff sim: the CMFB study and the wiring budget."""

"""haydrive: measurement and fitting code for the 2.44 GHz class-AB pre-driver."""

# Limits without corners
kind = "cells"
kit = "sky130"

#!/bin/sh
echo "Error: unknown subcircuit sg13_lv_nmos"
exit 1

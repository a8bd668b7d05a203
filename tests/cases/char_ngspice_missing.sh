#!/bin/sh
ngspice "$@" | grep -v '^slew_fall'

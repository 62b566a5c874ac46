#!/bin/bash
env | grep -v '^SIGNOFF' | sed 's/=/: /' 

namespace eval spec {}

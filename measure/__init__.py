"""Measurements on converter transients"""

"""Inspilo pilot-tone filter"""

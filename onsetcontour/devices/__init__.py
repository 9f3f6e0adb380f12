"""Device tables for the transient solver"""

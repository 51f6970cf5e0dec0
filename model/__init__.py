"""PARCEL rail model and its benches"""

"""Cell sizes"""

# Trim search logic scripts

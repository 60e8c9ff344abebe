"""Print every sized device"""

from . import all_devices


def main():
    cell = None
    for device in all_devices():
        if device.cell != cell:
            cell = device.cell
            print(f"\n{cell}")
        print(f"  {device.name:6s} {device.model:18s} W={device.w:8.2f} L={device.l:6.2f}  {device.reason}")


if __name__ == "__main__":
    main()
